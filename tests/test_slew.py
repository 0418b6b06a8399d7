import pytest

import generate
from conftest import assert_failed, corrupt


@pytest.mark.parametrize("rise, fall", [((50.0, 80.0), (60.0, 45.0)), ((80.0, 50.0), (45.0, 60.0))])
@pytest.mark.parametrize("kick, lead_in", [(True, True), (False, False)])
def test_steepest_slope(bench, tmp_path, rise, fall, kick, lead_in):
    generate.slew_case(tmp_path, rise_slopes=rise, fall_slopes=fall, kick=kick, lead_in=lead_in)
    result = bench("slew", tmp_path)
    assert result.status == 0, result.stderr
    assert result.notes == []
    assert result.figures["sr_rise_vus"] == pytest.approx(80.0, rel=2e-3)
    assert result.figures["sr_fall_vus"] == pytest.approx(60.0, rel=2e-3)


@pytest.mark.parametrize("first, second", [
    (((50.0, 80.0), (60.0, 45.0)), ((70.0, 65.0), (90.0, 55.0))),
    (((70.0, 65.0), (90.0, 55.0)), ((50.0, 80.0), (60.0, 45.0)))])
def test_worst_of_two_steps(bench, tmp_path, first, second):
    generate.slew_case(tmp_path, rise_slopes=first[0], fall_slopes=first[1], cycles=[second])
    result = bench("slew", tmp_path)
    assert result.status == 0, result.stderr
    assert result.notes == []
    assert result.figures["sr_rise_vus"] == pytest.approx(70.0, rel=2e-3)
    assert result.figures["sr_fall_vus"] == pytest.approx(60.0, rel=2e-3)


def test_non_inverting_output(bench, tmp_path):
    generate.slew_case(tmp_path, inverting=False)
    result = bench("slew", tmp_path)
    assert result.status == 0
    assert result.figures == {}
    assert result.skipped("sr_rise_vus") and result.skipped("sr_fall_vus")
    assert "out moved by +1.0" in result.stdout and "out moved by -1.0" in result.stdout


@pytest.mark.parametrize("swing", [0.5, 1.5])
def test_output_step_out_of_range(bench, tmp_path, swing):
    generate.slew_case(tmp_path, swing=swing)
    result = bench("slew", tmp_path)
    assert result.status == 0
    assert result.figures == {}
    assert result.skipped("sr_rise_vus") and result.skipped("sr_fall_vus")


def test_bottom_plate_not_stepped(bench, tmp_path):
    generate.slew_case(tmp_path, bottom_step=0.2)
    result = bench("slew", tmp_path)
    assert result.status == 0
    assert result.figures == {}
    assert result.skipped("sr_rise_vus") and result.skipped("sr_fall_vus")


def test_missing_file(bench, tmp_path):
    assert_failed(bench("slew", tmp_path))


@pytest.mark.parametrize("row, text", [(40, "4.0e-8 1.4 zero"), (40, "4.0e-8 1.4"), (0, "time bottom")])
def test_garbled_file(bench, tmp_path, row, text):
    generate.slew_case(tmp_path)
    corrupt(tmp_path / "slew.txt", row, text)
    assert_failed(bench("slew", tmp_path))
