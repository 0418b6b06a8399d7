import math

import pytest

import generate
from conftest import assert_failed, corrupt

STEP_FIGURES = ["settle_rise_ns", "settle_fine_rise_ns", "overshoot_rise_pct", "tail_boost_rise",
                "drift_rise_mv", "settle_fall_ns", "settle_fine_fall_ns", "overshoot_fall_pct",
                "tail_boost_fall", "drift_fall_mv", "idle_tail_ua"]
DELAY = 10.0
# the window closes at the clock's fall, so the drift window of a 1.5 us phase is 1.1 us long
DRIFT_US = 1.5 - 0.4


def exponential_settle(tau_ns, band):
    return DELAY + tau_ns * math.log(1.0 / band)


@pytest.mark.parametrize("tau, boost", [((15e-9, 20e-9), (5.5, 4.5)), ((20e-9, 15e-9), (4.5, 5.5))])
def test_exponential_steps(bench, tmp_path, tau, boost):
    generate.step_case(tmp_path, tau=tau, boost=boost)
    result = bench("step", tmp_path)
    assert result.status == 0, result.stderr
    assert result.notes == []
    figures = result.figures
    for direction, tau_s in zip(("rise", "fall"), tau):
        assert figures[f"settle_{direction}_ns"] == pytest.approx(exponential_settle(1e9 * tau_s, 0.5e-3), abs=0.3)
        assert figures[f"settle_fine_{direction}_ns"] == pytest.approx(exponential_settle(1e9 * tau_s, 0.25e-3), abs=0.3)
        assert figures[f"overshoot_{direction}_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["tail_boost_rise"] == pytest.approx(boost[0], abs=0.01)
    assert figures["tail_boost_fall"] == pytest.approx(boost[1], abs=0.01)
    assert figures["idle_tail_ua"] == pytest.approx(35.0, abs=0.01)
    assert figures["drift_rise_mv"] == pytest.approx(0, abs=1e-4)
    assert figures["drift_fall_mv"] == pytest.approx(0, abs=1e-4)

    # 115 uA of base, 35 uA of tail and 50 uA for 40% of the frame, on rows denser in the amplify phase
    assert figures["iq_ua"] == pytest.approx(170.0, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(1.7, abs=0.01)


@pytest.mark.parametrize("track_lag, hold_delay", [(1e-9, 0.2e-9), (-2e-9, -3e-9)])
def test_window_closes_at_the_first_fall(bench, tmp_path, track_lag, hold_delay):
    # track falls after the clock or ahead of it, and its switch kicks the floating array by 0.25 V
    generate.step_case(tmp_path, track_lag=track_lag, hold_delay=hold_delay, kick=-0.25)
    result = bench("step", tmp_path)
    assert result.status == 0, result.stderr
    assert result.notes == []
    for direction, tau_ns in (("rise", 15.0), ("fall", 20.0)):
        assert result.figures[f"settle_{direction}_ns"] == pytest.approx(exponential_settle(tau_ns, 0.5e-3), abs=0.3)
    assert result.figures["offset_mv"] == pytest.approx(1.7, abs=0.01)


@pytest.mark.parametrize("pedestal", [0.4e-3, -1.1e-3])
def test_offset_is_the_held_value(bench, tmp_path, pedestal):
    # the top plate takes a charge as it is released, which moves the held value and not out
    generate.step_case(tmp_path, pedestal=pedestal, kick=-0.25)
    result = bench("step", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["offset_mv"] == pytest.approx(1.7 + 1e3 * pedestal, abs=0.01)
    assert result.figures["offset_instant_mv"] == pytest.approx(1.7, abs=0.01)
    assert result.figures["settle_rise_ns"] == pytest.approx(exponential_settle(15.0, 0.5e-3), abs=0.3)


@pytest.mark.parametrize("hold_delay, reason", [
    (1.6e-9, "released 1.00 ns after track starts to fall"), (None, "never released")])
def test_top_plate_released_late_or_never(bench, tmp_path, hold_delay, reason):
    generate.step_case(tmp_path, hold_delay=hold_delay)
    result = bench("step", tmp_path)
    assert result.status == 0, result.stderr
    for name in ("iq_ua", "offset_mv", "offset_instant_mv"):
        assert result.skipped(name)
        assert name not in result.figures
    assert all(reason in note for note in result.notes)
    # settling is judged on out before the adc samples, so it does not depend on the top plate
    assert result.figures["settle_rise_ns"] == pytest.approx(exponential_settle(15.0, 0.5e-3), abs=0.3)


def test_negative_offset(bench, tmp_path):
    generate.step_case(tmp_path, offset=-2.3e-3)
    result = bench("step", tmp_path)
    assert result.status == 0
    assert result.figures["offset_mv"] == pytest.approx(-2.3, abs=0.01)


def bump_settle(centre_ns, height, band=0.5e-3, sigma_ns=5.0):
    return centre_ns + sigma_ns * math.sqrt(2 * math.log(height / band))


@pytest.mark.parametrize("heights", [(30e-3, 12e-3), (12e-3, 30e-3)])
def test_two_excursions(bench, tmp_path, heights):
    rise = ((150e-9, heights[0], 5e-9), (260e-9, heights[1], 5e-9))
    fall = ((240e-9, heights[1] * 0.5, 5e-9), (340e-9, heights[0] * 0.5, 5e-9))
    generate.step_case(tmp_path, bumps=(rise, fall))
    result = bench("step", tmp_path)
    assert result.status == 0, result.stderr
    figures = result.figures
    assert figures["overshoot_rise_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["overshoot_fall_pct"] == pytest.approx(1.5, abs=0.01)
    assert figures["settle_rise_ns"] == pytest.approx(bump_settle(260, heights[1]), abs=0.3)
    assert figures["settle_fall_ns"] == pytest.approx(bump_settle(340, heights[0] * 0.5), abs=0.3)


@pytest.mark.parametrize("first, second", [(4.5, 5.0), (5.0, 4.5)])
def test_two_boost_pulses(bench, tmp_path, first, second):
    # the first pulse is the generated one, the second a 20 ns pulse 90 ns later
    clocked = generate.Clocked([400e-9] * 7 + [1.5e-6, 1.5e-6])
    later = clocked.rises[7] + 100e-9
    generate.step_case(tmp_path, boost=(first, 5.5), spikes=[(later, 20e-9, second - 1)])
    result = bench("step", tmp_path)
    assert result.status == 0
    assert result.figures["tail_boost_rise"] == pytest.approx(5.0, abs=0.01)


# two stretched frames per direction, one slow and one with a late overshoot and a weak boost
SLOW = {"rise": (25e-9, 5.5, ()), "fall": (20e-9, 5.0, ())}
PEAKY = {"rise": (15e-9, 4.6, ((160e-9, 20e-3, 4e-9),)), "fall": (12e-9, 4.3, ((200e-9, 8e-3, 4e-9),))}


@pytest.mark.parametrize("order", [(SLOW, PEAKY), (PEAKY, SLOW)])
def test_worst_of_two_frames(bench, tmp_path, order):
    frames = [shape[direction] for shape in order for direction in ("rise", "fall")]
    generate.step_case(tmp_path, tau=[frame[0] for frame in frames], boost=[frame[1] for frame in frames],
                       bumps=[frame[2] for frame in frames])
    result = bench("step", tmp_path)
    assert result.status == 0, result.stderr
    assert result.notes == []
    figures = result.figures
    assert figures["settle_rise_ns"] == pytest.approx(exponential_settle(25.0, 0.5e-3), abs=0.3)
    assert figures["settle_fine_rise_ns"] == pytest.approx(exponential_settle(25.0, 0.25e-3), abs=0.3)
    assert figures["overshoot_rise_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["tail_boost_rise"] == pytest.approx(4.6, abs=0.01)
    assert figures["settle_fall_ns"] == pytest.approx(bump_settle(200, 8e-3, 0.5e-3, 4.0), abs=0.3)
    assert figures["settle_fine_fall_ns"] == pytest.approx(bump_settle(200, 8e-3, 0.25e-3, 4.0), abs=0.3)
    assert figures["overshoot_fall_pct"] == pytest.approx(0.8, abs=0.01)
    assert figures["tail_boost_fall"] == pytest.approx(4.3, abs=0.01)


@pytest.mark.parametrize("rise, fall", [(2.0, -0.8), (-2.0, 0.8)])
def test_drift_ramp(bench, tmp_path, rise, fall):
    # slopes in mV/us from the clock edge; the figure is peak to peak, whatever the sign
    generate.step_case(tmp_path, drift=(1e3 * rise, 1e3 * fall))
    result = bench("step", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["drift_rise_mv"] == pytest.approx(abs(rise) * DRIFT_US, abs=2e-3)
    assert result.figures["drift_fall_mv"] == pytest.approx(abs(fall) * DRIFT_US, abs=2e-3)


@pytest.mark.parametrize("rises, falls", [((0.4, 1.2), (-0.9, 0.3)), ((1.2, 0.4), (0.3, -0.9))])
def test_drift_worst_of_two_frames(bench, tmp_path, rises, falls):
    slopes = [1e3 * slope for pair in zip(rises, falls) for slope in pair]
    generate.step_case(tmp_path, tau=(15e-9, 20e-9) * 2, boost=(5.5, 4.5) * 2, drift=slopes)
    result = bench("step", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["drift_rise_mv"] == pytest.approx(1.2 * DRIFT_US, abs=2e-3)
    assert result.figures["drift_fall_mv"] == pytest.approx(0.9 * DRIFT_US, abs=2e-3)


def test_drift_that_returns(bench, tmp_path):
    # a 0.3 mV excursion in the middle of the window ends where it began
    wander = ((900e-9, 0.3e-3, 50e-9),)
    generate.step_case(tmp_path, bumps=(wander, wander))
    result = bench("step", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["drift_rise_mv"] == pytest.approx(0.3, abs=2e-3)
    assert result.figures["drift_fall_mv"] == pytest.approx(0.3, abs=2e-3)


def test_no_drift_from_a_short_phase(bench, tmp_path):
    generate.step_case(tmp_path, stretch=1.2e-6)
    result = bench("step", tmp_path)
    assert result.status == 0, result.stderr
    for direction in ("rise", "fall"):
        assert result.skipped(f"drift_{direction}_mv")
        assert f"drift_{direction}_mv" not in result.figures
        assert f"settle_{direction}_ns" in result.figures
    assert result.figures["idle_tail_ua"] == pytest.approx(35.0, abs=0.01)


@pytest.mark.parametrize("tail", [25e-6, 80e-6])
def test_idle_tail(bench, tmp_path, tail):
    generate.step_case(tmp_path, tail=tail)
    result = bench("step", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["idle_tail_ua"] == pytest.approx(1e6 * tail, abs=0.01)
    assert result.figures["tail_boost_rise"] == pytest.approx(5.5, abs=0.01)
    assert result.figures["tail_boost_fall"] == pytest.approx(4.5, abs=0.01)


def test_idle_tail_from_the_last_idle_frame(bench, tmp_path):
    # the tail is still settling through the first three frames after en
    generate.step_case(tmp_path, idle_tails=(70e-6,) * 3)
    result = bench("step", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["idle_tail_ua"] == pytest.approx(35.0, abs=0.01)
    assert result.figures["tail_boost_rise"] == pytest.approx(5.5, abs=0.01)
    assert result.figures["tail_boost_fall"] == pytest.approx(4.5, abs=0.01)


def test_idle_tail_from_the_end_of_the_phase(bench, tmp_path):
    # a 200 ns pulse early in the last idle amplify phase lies outside its final 50 ns
    clocked = generate.Clocked([400e-9] * 7 + [1.5e-6, 1.5e-6])
    generate.step_case(tmp_path, spikes=[(clocked.rises[5] + 100e-9, 200e-9, 0.5)])
    result = bench("step", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["idle_tail_ua"] == pytest.approx(35.0, abs=0.01)
    assert result.figures["tail_boost_rise"] == pytest.approx(5.5, abs=0.01)


@pytest.mark.parametrize("fault", ["track_low", "adc_hold", "bias_off", "swapped"])
def test_no_step_figures_from_a_dead_stage(bench, tmp_path, fault):
    generate.step_case(tmp_path, fault=fault)
    result = bench("step", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures == {}
    for name in STEP_FIGURES + ["iq_ua", "offset_mv", "offset_instant_mv"]:
        assert result.skipped(name)


def test_dead_tail_gives_no_boost(bench, tmp_path):
    generate.step_case(tmp_path, tail=10e-9)
    result = bench("step", tmp_path)
    assert result.status == 0
    assert "tail_boost_rise" not in result.figures and result.skipped("tail_boost_rise")
    assert "tail_boost_fall" not in result.figures and result.skipped("tail_boost_fall")
    assert "settle_rise_ns" in result.figures
    assert result.figures["idle_tail_ua"] == pytest.approx(0.01, abs=1e-4)


def spike_times(where):
    clocked = generate.Clocked([400e-9] * 7 + [1.5e-6, 1.5e-6])
    if where == "peak":
        return [clocked.rises[7] + 20e-9, clocked.rises[8] + 20e-9]
    if where == "rise":
        return [clocked.rises[7], clocked.rises[8]]
    return [clocked.falls[7] - 0.25e-9, clocked.falls[8] - 0.25e-9]


@pytest.mark.parametrize("where, height, expected", [
    ("peak", 0.4, 3.7), ("rise", 0.4, 3.6), ("fall", 0.4, 3.6), ("fall", 6.0, 3.6)])
def test_displacement_spike(bench, tmp_path, where, height, expected):
    spikes = [(when, 0.5e-9, height) for when in spike_times(where)]
    generate.step_case(tmp_path, boost=(3.6, 3.6), spikes=spikes)
    result = bench("step", tmp_path)
    assert result.status == 0
    for direction in ("rise", "fall"):
        assert result.figures[f"tail_boost_{direction}"] == pytest.approx(expected, abs=0.02)
        assert result.figures[f"tail_boost_{direction}"] < 4


def test_missing_file(bench, tmp_path):
    assert_failed(bench("step", tmp_path))


@pytest.mark.parametrize("row, text", [
    (500, "1.0e-6 0 0 abc 0.9 0.9 3.5e-5 1.7e-4"),
    (500, "1.0e-6 0 0 0.9 0.9 0.9"),
    (500, "1.0e-6 0 0 nan 0.9 0.9 3.5e-5 1.7e-4"),
    (0, "time clk track adc vin vref isupply itail_missing")])
def test_garbled_file(bench, tmp_path, row, text):
    generate.step_case(tmp_path)
    corrupt(tmp_path / "step.txt", row, text)
    assert_failed(bench("step", tmp_path))
