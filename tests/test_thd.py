import math

import pytest

import generate
from conftest import assert_failed, corrupt


def expected_thd(harmonics):
    return 10 * math.log10(sum(height ** 2 for height in harmonics) / 0.6 ** 2)


@pytest.mark.parametrize("harmonics, counted", [
    ({2: 1e-3, 3: 0.5e-3, 5: 0.3e-3}, [1e-3, 0.5e-3, 0.3e-3]),
    ({9: 0.2e-3}, [0.2e-3]),
    ({3: 0.4e-3, 4 / 7: 2e-3, 11: 1e-3}, [0.4e-3])])
def test_known_harmonics(bench, tmp_path, harmonics, counted):
    # harmonic 9 folds to bin 1; bin 4 and harmonic 11 are not harmonics 2 to 9
    generate.thd_case(tmp_path, harmonics=harmonics)
    result = bench("thd", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["thd_db"] == pytest.approx(expected_thd(counted), abs=0.02)
    assert result.figures["amplitude_v"] == pytest.approx(0.6, abs=1e-5)
    assert result.figures["thd_instant_db"] == pytest.approx(expected_thd(counted), abs=0.02)


@pytest.mark.parametrize("options", [
    {"error": (40, 25e-3)},
    {"swing": 0.8},
    {"cycles": 6, "claimed": 7},
    {"cycles": 7, "claimed": 15},
    {"frames": 40}])
def test_record_not_usable(bench, tmp_path, options):
    generate.thd_case(tmp_path, harmonics={2: 1e-3}, **options)
    result = bench("thd", tmp_path)
    assert result.status == 0
    assert result.figures == {}
    assert result.skipped("thd_db") and result.skipped("amplitude_v") and result.skipped("thd_instant_db")


def test_record_is_the_last_64_frames(bench, tmp_path):
    # the warm-up frames ahead of the record sit 5 mV high, as a stage still settling would
    generate.thd_case(tmp_path, harmonics={2: 1e-3}, lead_error=5e-3)
    result = bench("thd", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["thd_db"] == pytest.approx(expected_thd([1e-3]), abs=0.02)


def test_gain_of_four(bench, tmp_path):
    # 0.3 Vpp at vin for the same 1.2 Vpp output
    generate.thd_case(tmp_path, harmonics={3: 0.5e-3}, gain=4.0)
    result = bench("thd", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["thd_db"] == pytest.approx(expected_thd([0.5e-3]), abs=0.02)


def test_held_value_with_a_pedestal(bench, tmp_path):
    # the held value is the sample plus 0.2 mV + 1% of x + 5e-3 x^2 per volt, x the sample less
    # 0.9 V, so the pedestal adds 0.18 * 5e-3 V of second harmonic and scales the rest by 1.01;
    # out at the instant keeps its own third harmonic only
    slope, curve = 0.01, 5e-3
    generate.thd_case(tmp_path, harmonics={3: 0.3e-3}, pedestal=(0.2e-3, slope, curve))
    result = bench("thd", tmp_path)
    assert result.status == 0, result.stderr
    held = 10 * math.log10(((0.18 * curve) ** 2 + (0.3e-3 * (1 + slope)) ** 2) / (0.6 * (1 + slope)) ** 2)
    assert result.figures["thd_db"] == pytest.approx(held, abs=0.02)
    assert result.figures["amplitude_v"] == pytest.approx(0.6 * (1 + slope), abs=1e-5)
    assert result.figures["thd_instant_db"] == pytest.approx(expected_thd([0.3e-3]), abs=0.02)


@pytest.mark.parametrize("hold_delay, reason", [
    (1.6e-9, "released 1.00 ns after track starts to fall"), (None, "never released")])
def test_top_plate_released_late_or_never(bench, tmp_path, hold_delay, reason):
    generate.thd_case(tmp_path, harmonics={2: 1e-3}, hold_delay=hold_delay)
    result = bench("thd", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures == {}
    for name in ("thd_db", "amplitude_v", "thd_instant_db"):
        assert result.skipped(name)
    assert all(reason in note for note in result.notes)


@pytest.mark.parametrize("cycles, harmonic, position", [(15, 2, 30), (31, 3, 29), (23, 5, 13)])
def test_other_input_frequency(bench, tmp_path, cycles, harmonic, position):
    # 31/64 MHz puts harmonic 3 at bin 93, which folds to 29
    generate.thd_case(tmp_path, harmonics={harmonic: 1e-3}, cycles=cycles)
    result = bench("thd", tmp_path)
    assert result.figures["thd_db"] == pytest.approx(expected_thd([1e-3]), abs=0.02)
    from thd import folded_bin
    assert folded_bin(harmonic, cycles) == position


@pytest.mark.parametrize("claimed", [8, 33, 7.5, "seven"])
def test_cycles_refused(bench, tmp_path, claimed):
    generate.thd_case(tmp_path, claimed=claimed)
    assert_failed(bench("thd", tmp_path))


@pytest.mark.parametrize("name", ["thd.txt", "thd_params.txt"])
def test_missing_file(bench, tmp_path, name):
    generate.thd_case(tmp_path)
    (tmp_path / name).unlink()
    assert_failed(bench("thd", tmp_path))


@pytest.mark.parametrize("row, text", [(100, "1e-7 0 0 0.9 0.9 ?"), (0, "time clk adc vin vref")])
def test_garbled_file(bench, tmp_path, row, text):
    generate.thd_case(tmp_path)
    corrupt(tmp_path / "thd.txt", row, text)
    assert_failed(bench("thd", tmp_path))
