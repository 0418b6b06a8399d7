import numpy as np
import pytest

import generate
from conftest import assert_failed, corrupt

AMPLIFY = (1000.0, (10e3, 20e6))
RESET = (3000.0, (3e3, 12e6))


def test_two_pole_margins(bench, tmp_path):
    for phase, (gain, poles) in (("amplify", AMPLIFY), ("reset", RESET)):
        loop, voltage_ratio, current_ratio = generate.loop_case(tmp_path, phase, gain, poles)

        # the network loads the injection point, so neither single injection gives T
        near = np.argmin(np.abs(np.abs(loop) - 1))
        assert abs(voltage_ratio[near] / loop[near] - 1) > 0.1
        assert abs(current_ratio[near] / loop[near] - 1) > 0.1

    result = bench("loop", tmp_path)
    assert result.status == 0, result.stderr
    assert result.notes == []
    for phase, (gain, poles) in (("amplify", AMPLIFY), ("reset", RESET)):
        unity, margin = generate.two_pole_margin(gain, poles)
        assert result.figures[f"pm_{phase}_deg"] == pytest.approx(margin, abs=0.1)
        assert result.figures[f"ugf_{phase}_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert abs(result.figures["pm_amplify_deg"] - result.figures["pm_reset_deg"]) > 5


@pytest.mark.parametrize("options, reason", [
    ({"gain": 0.5}, "lowest frequency"),
    ({"gain": -1000.0}, "not a negative-feedback loop"),
    ({"fmax": 1e6}, "stays above 1")])
def test_reset_loop_without_margin(bench, tmp_path, options, reason):
    generate.loop_case(tmp_path, "amplify", *AMPLIFY)
    generate.loop_case(tmp_path, "reset", **options)
    result = bench("loop", tmp_path)
    assert result.status == 0
    assert set(result.figures) == {"pm_amplify_deg", "ugf_amplify_mhz"}
    assert result.skipped("pm_reset_deg") and result.skipped("ugf_reset_mhz")
    assert reason in result.stdout


def test_missing_file(bench, tmp_path):
    generate.loop_case(tmp_path, "amplify", *AMPLIFY)
    assert_failed(bench("loop", tmp_path))


@pytest.mark.parametrize("text", ["1e3 1 0 1 0 1 0 1", "1e3 1 0 1 0 1 0 1 x", "1e3 1 0 1 0 1 0 1 inf"])
def test_garbled_file(bench, tmp_path, text):
    generate.loop_case(tmp_path, "amplify", *AMPLIFY)
    generate.loop_case(tmp_path, "reset", *RESET)
    corrupt(tmp_path / "loop_reset.txt", 30, text)
    assert_failed(bench("loop", tmp_path))
