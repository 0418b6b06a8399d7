import pytest

import generate
from conftest import assert_failed, corrupt

# samples at each clock fall, 400 ns after its rise, valid 1.5 us after en; en at 1.997, 1.7, 2.2
# and 2.45 us gives its first valid sample at 4.4, 3.4, 4.4 and 4.4 us. The first run drops en from
# 15.45 to 15.85 us, after its last gain sample, and its first valid sample after that is at 17.4 us
STARTUP_US = 4.4 - 1.997
ENABLES = (1.997e-6, 1.7e-6, 2.2e-6, 2.45e-6)


@pytest.mark.parametrize("gain, offset", [(1.994, 1.2e-3), (2.008, -1.5e-3)])
def test_startup_and_gain(bench, tmp_path, gain, offset):
    generate.function_case(tmp_path, gain=gain, offset=offset)
    result = bench("function", tmp_path)
    assert result.status == 0, result.stderr
    assert len(result.notes) == 5 and not result.skipped("startup_us")
    assert result.figures["startup_us"] == pytest.approx(STARTUP_US, abs=1e-3)
    assert result.figures["gain"] == pytest.approx(gain, abs=1e-4)


@pytest.mark.parametrize("enables", [ENABLES, ENABLES[::-1]])
def test_startup_is_the_worst_run(bench, tmp_path, enables):
    generate.function_case(tmp_path, enables=enables)
    result = bench("function", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["startup_us"] == pytest.approx(STARTUP_US, abs=1e-3)


@pytest.mark.parametrize("delays", [(1.5e-6, 2.1e-6, 1.5e-6, 1.5e-6), (1.5e-6, 1.5e-6, 1.5e-6, 2.1e-6)])
def test_startup_worst_of_unequal_valid(bench, tmp_path, delays):
    # valid 2.1 us after en at 1.7 us gives its first sample at 4.4 us, after en at 2.45 us at 5.4 us
    generate.function_case(tmp_path, valid_delay=delays, startup_frames=8)
    result = bench("function", tmp_path)
    assert result.status == 0, result.stderr
    expected = 4.4 - 1.7 if delays[1] > 1.5e-6 else 5.4 - 2.45
    assert result.figures["startup_us"] == pytest.approx(max(expected, STARTUP_US), abs=1e-3)


def test_vin_kick_after_en(bench, tmp_path):
    # the first valid frame after en at 1.7 us reads vin 3 mV high on the loaded node
    generate.function_case(tmp_path, vin_kick=(1, 2, 3e-3))
    result = bench("function", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["startup_us"] == pytest.approx(STARTUP_US, abs=1e-3)


def test_settled_target_is_the_stage_own(bench, tmp_path):
    # at vin = 1.1 V the settled value lies 2.4 mV under 2 vin - vref
    generate.function_case(tmp_path, offset=-1.2e-3)
    result = bench("function", tmp_path)
    assert result.figures["startup_us"] == pytest.approx(STARTUP_US, abs=1e-3)


@pytest.mark.parametrize("options", [
    {"valid_delay": (1.5e-6, 0.3e-6, 1.5e-6, 1.5e-6)},
    {"valid_delay": (0.3e-6, 1.5e-6, 1.5e-6, 1.5e-6)},
    {"valid_delay": (1.5e-6, 1.5e-6, 1.5e-6, None)},
    {"enables": (1.997e-6, 1.7e-6, None, 2.45e-6)},
    {"glitch": (1, 5, 0.8e-3)},
    {"glitch": (2, 5, -0.8e-3)},
    {"glitch": (0, 6, 0.8e-3)},
    {"settled_shift": 0.8e-3},
    {"settled_shift": -0.8e-3},
    {"startup_frames": 4}])
def test_startup_not_settled(bench, tmp_path, options):
    generate.function_case(tmp_path, **options)
    result = bench("function", tmp_path)
    assert result.status == 0
    assert set(result.figures) == {"gain", "gain_instant"}
    assert result.skipped("startup_us")


def test_restart_after_the_pulse_is_a_startup(bench, tmp_path):
    # valid 2.6 us after en's second rise at 15.85 us: first valid sample at 19.4 us
    generate.function_case(tmp_path, restart_delay=2.6e-6, restart_frames=8)
    result = bench("function", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["startup_us"] == pytest.approx(19.4 - 15.85, abs=1e-3)
    assert "function.txt, en 150 ns ahead of a clock rise: start-up 3.550 us" in result.notes


@pytest.mark.parametrize("options", [
    {"valid_drop": None},
    {"valid_drop": 40e-9},
    {"pulse": None},
    {"pulse": (50e-9, 1.127e-6), "restart_frames": 8},
    {"glitch": (0, 18, 0.8e-3)},
    {"restart_delay": 0.3e-6}])
def test_pulse_not_caught(bench, tmp_path, options):
    # valid held through the pulse or late to fall, no pulse or one longer than a frame, a bad
    # sample after the restart, and valid back before the stage has settled
    generate.function_case(tmp_path, **options)
    result = bench("function", tmp_path)
    assert result.status == 0, result.stderr
    assert set(result.figures) == {"gain", "gain_instant"}
    assert result.skipped("startup_us")


@pytest.mark.parametrize("glitch", [(1, 5, 0.4e-3), (3, 6, -0.4e-3)])
def test_startup_within_band(bench, tmp_path, glitch):
    generate.function_case(tmp_path, glitch=glitch)
    result = bench("function", tmp_path)
    assert result.figures["startup_us"] == pytest.approx(STARTUP_US, abs=1e-3)


def test_early_valid_names_the_sample(bench, tmp_path):
    # en at 1.7 us with valid at 2.0 us gives its first valid sample at 2.4 us, 3.0 mV off
    generate.function_case(tmp_path, valid_delay=(1.5e-6, 0.3e-6, 1.5e-6, 1.5e-6))
    result = bench("function", tmp_path)
    assert "startup_1.txt, en 300 ns ahead of a clock rise: sample at 2.400 us lies +3.0" in result.stdout


@pytest.mark.parametrize("enables", [
    (1.7e-6, 2.7e-6, 3.7e-6, 4.7e-6),
    (1.97e-6, 1.7e-6, 2.2e-6, 2.45e-6),
    (1.997e-6, 1.94e-6, 2.2e-6, 2.45e-6),
    (1.997e-6, 1.7e-6, 2.2e-6, 2.04e-6)])
def test_en_offsets_must_cover_the_frame(bench, tmp_path, enables):
    # the same offset four times, none near a clock rise, two within 100 ns, and 3 ns ahead of a
    # rise against 40 ns after one
    generate.function_case(tmp_path, enables=enables, startup_frames=8)
    result = bench("function", tmp_path)
    assert result.status == 0
    assert set(result.figures) == {"gain", "gain_instant"}
    assert result.skipped("startup_us")


@pytest.mark.parametrize("options", [
    {"inputs": (0.94, 0.66, 1.18, 0.70, 1.10, 0.78, 1.02, 0.94)},
    {"inputs": (0.80, 0.82, 0.84, 0.86, 0.88, 0.90, 0.92, 0.94)},
    {"gain": 1.9}])
def test_gain_not_computed(bench, tmp_path, options):
    generate.function_case(tmp_path, **options)
    result = bench("function", tmp_path)
    assert result.status == 0
    assert result.figures == {}
    assert result.skipped("gain") and result.skipped("startup_us")


def test_no_settled_sample_at_the_startup_input(bench, tmp_path):
    generate.function_case(tmp_path, inputs=(0.94, 0.66, 1.18, 0.70, 1.14, 0.78, 1.02, 0.86))
    result = bench("function", tmp_path)
    assert set(result.figures) == {"gain", "gain_instant"}
    assert result.skipped("startup_us")


@pytest.mark.parametrize("missing", ["function.txt", "startup_2.txt"])
def test_missing_file(bench, tmp_path, missing):
    generate.function_case(tmp_path)
    (tmp_path / missing).unlink()
    assert_failed(bench("function", tmp_path))


@pytest.mark.parametrize("name, row, text", [
    ("function.txt", 300, "6e-7 0 0 0 1.1 0.9 0 x"),
    ("function.txt", 0, "time clk track adc vin vref en"),
    ("startup_3.txt", 200, "6e-7 0 0 0 1.1 0.9 0")])
def test_garbled_file(bench, tmp_path, name, row, text):
    generate.function_case(tmp_path)
    corrupt(tmp_path / name, row, text)
    assert_failed(bench("function", tmp_path))


@pytest.mark.parametrize("step, slope", [(0.3e-3, 0.005), (-0.4e-3, 0.002)])
def test_gain_from_the_held_value(bench, tmp_path, step, slope):
    # the top plate's charge moves the held value by step and by slope times the output less 0.9 V
    generate.function_case(tmp_path, pedestal=(step, slope))
    result = bench("function", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["gain"] == pytest.approx(1.994 * (1 + slope), abs=1e-4)
    assert result.figures["gain_instant"] == pytest.approx(1.994, abs=1e-4)
    assert result.figures["startup_us"] == pytest.approx(STARTUP_US, abs=1e-3)


@pytest.mark.parametrize("hold_delay, reason", [
    (1.6e-9, "released 1.00 ns after track starts to fall"), (None, "never released")])
def test_top_plate_released_late_or_never(bench, tmp_path, hold_delay, reason):
    generate.function_case(tmp_path, hold_delay=hold_delay)
    result = bench("function", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures == {}
    assert result.skipped("gain") and result.skipped("gain_instant") and result.skipped("startup_us")
    assert all(reason in note for note in result.notes)


def test_gain_of_four(bench, tmp_path):
    generate.function_case(tmp_path, gain=3.99, deck_gain=4.0, startup_vin=1.0,
                           inputs=(0.92, 0.78, 1.05, 0.81, 1.0, 0.86, 0.97, 0.75))
    result = bench("function", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["gain"] == pytest.approx(3.99, abs=1e-4)
    assert result.figures["startup_us"] == pytest.approx(STARTUP_US, abs=1e-3)
