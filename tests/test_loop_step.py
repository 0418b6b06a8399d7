import pytest

import loop_step_case as case
from conftest import assert_failed, corrupt


@pytest.mark.parametrize("reset_zeta, amplify_zeta", [(0.6, 0.8), (0.8, 0.45)])
def test_second_order_steps(bench, tmp_path, reset_zeta, amplify_zeta):
    case.loop_step_case(tmp_path, reset_zeta=reset_zeta, amplify_zeta=amplify_zeta)
    result = bench("loop_step", tmp_path)
    assert result.status == 0, result.stderr
    assert result.notes == []
    assert result.figures["overshoot_step_reset_pct"] == pytest.approx(case.overshoot_pct(reset_zeta), rel=0.02)
    assert result.figures["overshoot_step_amplify_pct"] == pytest.approx(case.overshoot_pct(amplify_zeta), rel=0.02)


def test_overdamped_step_reads_zero(bench, tmp_path):
    case.loop_step_case(tmp_path, reset_zeta=0.999, amplify_zeta=0.999)
    result = bench("loop_step", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["overshoot_step_reset_pct"] < 0.01
    assert result.figures["overshoot_step_amplify_pct"] < 0.01


@pytest.mark.parametrize("options, phase", [
    ({"amplify_gain": 1.0}, "amplify"),
    ({"reset_gain": 0.0}, "reset"),
    ({"reset_gain": 0.5}, "reset")])
def test_wrong_or_missing_response(bench, tmp_path, options, phase):
    case.loop_step_case(tmp_path, **options)
    result = bench("loop_step", tmp_path)
    assert result.status == 0
    assert result.skipped(f"overshoot_step_{phase}_pct")
    assert f"overshoot_step_{phase}_pct" not in result.figures


def test_unsettled_window(bench, tmp_path):
    case.loop_step_case(tmp_path, reset_zeta=0.02)
    result = bench("loop_step", tmp_path)
    assert result.skipped("overshoot_step_reset_pct")
    assert "not settled" in result.stdout


def test_clock_never_rises(bench, tmp_path):
    case.loop_step_case(tmp_path, clock=False)
    assert_failed(bench("loop_step", tmp_path))


def test_missing_file(bench, tmp_path):
    assert_failed(bench("loop_step", tmp_path))


@pytest.mark.parametrize("text", ["1e-6 0 0 0.9", "1e-6 0 0 0.9 x", "1e-6 0 0 0.9 nan"])
def test_garbled_file(bench, tmp_path, text):
    case.loop_step_case(tmp_path)
    corrupt(tmp_path / "loop_step.txt", 100, text)
    assert_failed(bench("loop_step", tmp_path))
