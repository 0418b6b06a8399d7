import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import fit  # noqa: E402
import waveforms  # noqa: E402
from fit import FitError  # noqa: E402

DECK = """* title
vclk clk_src 0 pwl(0 0 1.0000u 0 1.0005u {vdd} 1.4000u {vdd}
+ 1.4005u 0)
vvref vref_src 0 0.9
rvref vref_src vref 100
.control
tran 0.2n 13.8u 0 0.5n
.endc
"""


def model_move(elapsed, start, target, rate, dead, knee, tau):
    # the amplify-phase move of baoslew_model, in seconds and volts
    size = abs(start - target)
    sign = math.copysign(1.0, start - target)
    slewing = max(size - knee, 0.0) / rate
    linear = min(size, knee)
    elapsed = np.asarray(elapsed, dtype=float)
    return np.where(elapsed <= dead, start,
                    np.where(elapsed <= dead + slewing, start - sign * rate * (elapsed - dead),
                             target + sign * linear * np.exp(-(elapsed - dead - slewing) / tau)))


# spice text

def test_spice_numbers():
    assert fit.spice_number("1.0005u") == pytest.approx(1.0005e-6)
    assert fit.spice_number("10m") == pytest.approx(0.01)
    assert fit.spice_number("2meg") == pytest.approx(2e6)
    assert fit.spice_number("-0.5") == -0.5
    with pytest.raises(FitError):
        fit.spice_number("vdd")


def test_pwl_with_continuation_and_vdd():
    points = fit.pwl_points(DECK, "vclk", 1.71)
    assert points == [(0.0, 0.0), (1e-6, 0.0), (pytest.approx(1.0005e-6), 1.71), (pytest.approx(1.4e-6), 1.71),
                      (pytest.approx(1.4005e-6), 0.0)]
    assert fit.pwl_points(DECK, "vvref", 1.8) == [(0.0, 0.9)]


def test_pwl_backwards_and_missing():
    with pytest.raises(FitError):
        fit.pwl_points(DECK.replace("1.4005u 0", "1.3u 0"), "vclk", 1.8)
    with pytest.raises(FitError):
        fit.pwl_points(DECK, "vvin", 1.8)
    with pytest.raises(FitError):
        fit.pwl_points(DECK + "vclk a 0 0.1\n", "vclk", 1.8)


def test_replace_element_and_command():
    text = fit.replace_element(DECK, "vclk", ["vclk clk_src 0 0"])
    assert "+ 1.4005u 0)" not in text and "vclk clk_src 0 0\nvvref" in text
    text = fit.replace_command(text, "tran", "tran 0.1n 6u 0 0.2n")
    assert "tran 0.1n 6u 0 0.2n" in text and "13.8u" not in text
    with pytest.raises(FitError):
        fit.replace_command(text, "ac", "ac dec 10 1 1g")


def test_logic_and_analog_events():
    points = fit.pwl_points(DECK, "vclk", 1.8)
    events = fit.logic_events(points, 0.9)
    assert [value for when, value in events] == [0.0, 1.0, 0.0]
    assert events[1][0] == pytest.approx(1.00025e-6)
    assert events[2][0] == pytest.approx(1.40025e-6)
    ramp = fit.analog_events([(0.0, 0.9), (1e-6, 0.9), (1.005e-6, 0.65)], 0.5e-9)
    assert len(ramp) == 11
    assert ramp[-1] == (pytest.approx(1.005e-6), pytest.approx(0.65))
    assert ramp[5][1] == pytest.approx(0.9 - 0.25 * 5 / 10)


def test_compose_includes_by_absolute_path():
    text = fit.compose("* deck\n.include spice/baoslew.spice\nx1 a b c\n", "run", "/h.spice", "/n.spice")
    lines = text.splitlines()
    assert lines[:3] == ["* run", ".include /h.spice", ".include /n.spice"]
    assert lines[3] == ".include " + os.path.join(fit.ROOT, "spice/baoslew.spice")


# deck parameters

STEP_DECK = """* title
.param gain = 2
.param vlow = {(0.4+(gain-1)*0.9)/gain}
.param vhigh = {(1.4+(gain-1)*0.9)/gain}
vvin vin_src 0 pwl(0 0.9 8.5u 0.9 8.505u {vlow} 9.5u {vlow}
+ 9.505u {vhigh})
ven en_src 0 pwl(0 0 0.2u 0 0.2005u {vdd})
"""


def test_pwl_reads_deck_parameters():
    points = fit.pwl_points(STEP_DECK, "vvin", 1.8)
    assert [value for when, value in points] == pytest.approx([0.9, 0.9, 0.65, 0.65, 1.15])
    # a gain given from outside takes the place of the deck's own
    points = fit.pwl_points(STEP_DECK, "vvin", 1.8, {"gain": 4})
    assert points[2][1] == pytest.approx((0.4 + 3 * 0.9) / 4)
    assert fit.pwl_points(STEP_DECK, "ven", 1.71)[-1][1] == pytest.approx(1.71)


@pytest.mark.parametrize("expression, value", [
    ("(0.4+(gain-1)*0.9)/gain", 0.65), ("-vdd/2", -0.9), ("2*3-1", 5.0), ("+1.5", 1.5)])
def test_evaluate(expression, value):
    assert fit.evaluate(expression, {"gain": 2.0, "vdd": 1.8}) == pytest.approx(value)


@pytest.mark.parametrize("expression", ["gain*vcm", "__import__('os')", "abs(gain)", "gain**2", "1/(gain-2)",
                                        "(1+"])
def test_evaluate_refuses(expression):
    with pytest.raises(FitError):
        fit.evaluate(expression, {"gain": 2.0})


def test_deck_parameters_in_order():
    values = fit.deck_parameters(STEP_DECK, {"vdd": 1.8})
    assert values["gain"] == 2.0 and values["vhigh"] == pytest.approx(1.15)
    with pytest.raises(FitError):
        fit.deck_parameters(".param vlow = {vhigh/2}\n.param vhigh = 1\n", {})


def test_stage_gain(monkeypatch):
    monkeypatch.delenv("SIGNOFF_GAIN", raising=False)
    assert fit.stage_gain() == 2.0
    monkeypatch.setenv("SIGNOFF_GAIN", "4")
    assert fit.stage_gain() == 4.0
    monkeypatch.setenv("SIGNOFF_GAIN", "four")
    with pytest.raises(FitError):
        fit.stage_gain()


def test_fit_stops_at_once_at_another_gain(tmp_path):
    # nothing is simulated, and no figure is printed for a gain the network does not have
    environment = dict(os.environ, SIGNOFF_GAIN="4", SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="/none",
                       SIGNOFF_NETLIST="/none", SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, os.path.join(fit.ROOT, "model", "fit.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "nothing is fitted at a gain of 4" in result.stderr
    assert os.listdir(tmp_path) == []


def test_fit_only_needs_a_parameter_file():
    result = subprocess.run([sys.executable, os.path.join(fit.ROOT, "model", "fit.py"), "--fit-only"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "--fit-only needs --parameters" in result.stderr


# small step

def exponential_table(tau, step, edge=1e-6, stop=2.5e-6):
    time = np.linspace(0.0, stop, int(round(stop / 0.1e-9)) + 1)
    out = 0.9 + np.where(time < edge, 0.0, step * (1 - np.exp(-(time - edge) / tau)))
    return time, out


@pytest.mark.parametrize("tau, step", [(20e-9, 10e-3), (35e-9, -10e-3)])
def test_time_constant(tau, step):
    time, out = exponential_table(tau, step)
    assert fit.time_constant(time, out, 1e-6, 2.5e-6) == pytest.approx(tau, rel=0.01)


def test_time_constant_two_poles_fail():
    time = np.linspace(0.0, 2.5e-6, 25001)
    later = np.maximum(time - 1e-6, 0.0)
    out = 0.9 + np.where(time < 1e-6, 0.0, 10e-3 * (1 - 0.8 * np.exp(-later / 15e-9) - 0.2 * np.exp(-later / 150e-9)))
    with pytest.raises(FitError):
        fit.time_constant(time, out, 1e-6, 2.5e-6)


def test_time_constant_without_step_fails():
    time, out = exponential_table(20e-9, 0.2e-3)
    with pytest.raises(FitError):
        fit.time_constant(time, out, 1e-6, 2.5e-6)


# large step

def large_step_table(start, target, rate, dead, knee, tau, overshoot=0.0):
    edge = 2e-6
    time = np.linspace(1.5e-6, 3.5e-6, 40001)
    elapsed = time - edge
    out = np.where(elapsed < 0, start, model_move(elapsed, start, target, rate, dead, knee, tau))
    if overshoot:
        # a damped swing past the final value once the slew has ended
        ends = dead + (abs(start - target) - knee) / rate
        after = np.maximum(elapsed - ends, 0.0)
        out = out + math.copysign(1.0, target - start) * overshoot * np.sin(after / 10e-9) * np.exp(-after / 15e-9)
    return time, out, edge


@pytest.mark.parametrize("start, target", [(0.4, 1.4), (1.4, 0.4)])
@pytest.mark.parametrize("dead, knee", [(8e-9, 0.2), (4e-9, 0.4)])
def test_large_step_and_its_knee(start, target, dead, knee):
    # a step of the model's own shape gives back its dead time and knee
    time, out, edge = large_step_table(start, target, 100e6, dead, knee, 25e-9)
    found_dead, size, settle = fit.large_step(time, out, edge, 3.5e-6, 100e6)
    assert found_dead == pytest.approx(dead, abs=0.3e-9)
    assert size == pytest.approx(1.0, abs=1e-6)
    assert settle == pytest.approx(fit.move_settle(1.0, dead, 100e6, knee, 25e-9), abs=0.2e-9)
    assert fit.solve_knee(settle, size, found_dead, 100e6, 25e-9) == pytest.approx(knee, rel=0.02)


@pytest.mark.parametrize("start, target", [(0.4, 1.4), (1.4, 0.4)])
def test_large_step_overshoot_lengthens_the_knee(start, target):
    # a damped swing past the final value settles later than the bare slew and pole, so the
    # knee grows until the model's move settles when the swing does
    time, out, edge = large_step_table(start, target, 250e6, 6e-9, 1e-3, 25e-9, overshoot=12e-3)
    dead, size, settle = fit.large_step(time, out, edge, 3.5e-6, 250e6)
    points, samples = time[time >= edge], out[time >= edge]
    outside = points[np.abs(samples - target) > fit.SETTLE_BAND]
    assert settle == pytest.approx(outside[-1] - edge, abs=0.2e-9)
    knee = fit.solve_knee(settle, size, dead, 250e6, 25e-9)
    assert knee > 3e-3
    assert fit.move_settle(size, dead, 250e6, knee, 25e-9) == pytest.approx(settle, rel=1e-6)


def test_large_step_faster_than_its_rate_fails():
    time, out, edge = large_step_table(0.4, 1.4, 200e6, 0.0, 0.2, 25e-9)
    with pytest.raises(FitError):
        fit.large_step(time, out, edge, 3.5e-6, 100e6)


def test_large_step_too_small_fails():
    time, out, edge = large_step_table(0.9, 1.2, 100e6, 8e-9, 0.1, 25e-9)
    with pytest.raises(FitError):
        fit.large_step(time, out, edge, 3.5e-6, 100e6)


def test_large_step_still_settling_fails():
    time, out, edge = large_step_table(0.4, 1.4, 100e6, 8e-9, 0.2, 2e-6)
    with pytest.raises(FitError):
        fit.large_step(time, out, edge, 3.5e-6, 100e6)


# start-up

def test_startup_time():
    time = np.linspace(0.0, 2e-6, 10001)
    out = 0.6 + np.where(time < 0.1e-6, 0.0, 5e-3 * np.exp(-(time - 0.1e-6) / 100e-9))
    startup, level = fit.startup_time(time, out, 0.1e-6, 2e-6)
    assert startup == pytest.approx(100e-9 * math.log(5e-3 / fit.STARTUP_BAND), rel=0.01)
    assert level == pytest.approx(0.6, abs=1e-6)


def test_startup_still_settling_fails():
    time = np.linspace(0.0, 2e-6, 10001)
    out = 0.6 + np.where(time < 0.1e-6, 0.0, 5e-3 * np.exp(-(time - 0.1e-6) / 600e-9))
    with pytest.raises(FitError):
        fit.startup_time(time, out, 0.1e-6, 2e-6)


# transfer

def transfer_case(order=1, gain=1.995, offset=1.3e-3, curve3=-2e-3):
    levels, rates, samples = [], [], []
    for level in fit.RAMP_LEVELS[::order]:
        for rate in (1e6, -1e6)[::order]:
            swing = level - 0.9
            lag = 2.5e-9 + 0.8e-9 * swing + 0.5e-9 * swing ** 2
            static = 0.9 + offset + gain * swing + curve3 * swing ** 3
            levels.append(level)
            rates.append(rate)
            samples.append(static - gain * lag * rate)
    return levels, rates, samples, [0.9] * len(levels)


@pytest.mark.parametrize("order", [1, -1])
def test_transfer_fit(order):
    fitted = fit.transfer_fit(*transfer_case(order))
    assert fitted["gain"] == pytest.approx(1.995, abs=1e-6)
    assert fitted["offset"] == pytest.approx(1.3e-3, abs=1e-7)
    assert fitted["curve2"] == pytest.approx(0.0, abs=1e-6)
    assert fitted["curve3"] == pytest.approx(-2e-3, abs=1e-6)
    assert fitted["track_tau"] == pytest.approx(2.5e-9, rel=1e-4)
    assert fitted["track_slope"] == pytest.approx(0.8e-9, rel=1e-3)
    assert fitted["track_curve"] == pytest.approx(0.5e-9, rel=1e-2)


def test_transfer_missing_twin_fails():
    levels, rates, samples, references = transfer_case()
    with pytest.raises(FitError):
        fit.transfer_fit(levels[:-1], rates[:-1], samples[:-1], references[:-1])


def test_transfer_without_gain_of_two_fails():
    with pytest.raises(FitError):
        fit.transfer_fit(*transfer_case(gain=1.0))


def test_transfer_lead_instead_of_lag_fails():
    levels, rates, samples, references = transfer_case()
    with pytest.raises(FitError):
        fit.transfer_fit(levels, [-rate for rate in rates], samples, references)


# settling of the model's waveform, measured as the step bench measures it

def stepped_table(moves):
    # frames of 400 ns, then stretched frames with the given (target, tau) moves
    rows = []
    rise = 1e-6
    previous = 0.9
    frames = [(0.9, 28e-9, 400e-9)] * 3 + [(0.4, 28e-9, 400e-9)] + [(target, tau, 1.5e-6) for target, tau in moves]
    for target, tau, high in frames:
        for when in np.arange(rise - 600e-9 + 1e-9, rise, 20e-9):
            rows.append((when, 0.0, 0.0, previous, 0.5 * (target + 0.9)))
        rows.append((rise, 0.0, 0.0, previous, 0.5 * (target + 0.9)))
        for when in np.arange(rise, rise + high, 0.1e-9):
            value = model_move(when - rise, previous, target, 1e8, 0.0, 2.0, tau)
            rows.append((when, 1.8, 1.8, float(value), 0.5 * (target + 0.9)))
        end = rise + high
        previous = float(model_move(high, previous, target, 1e8, 0.0, 2.0, tau))
        rows.append((end, 0.0, 0.0, previous, 0.5 * (target + 0.9)))
        rise = end + 600e-9
    data = np.array(rows)
    return {"time": data[:, 0], "clk": data[:, 1], "track": data[:, 2], "adc": data[:, 3],
            "vin": data[:, 4], "vref": np.full(len(data), 0.9)}


@pytest.mark.parametrize("first, second", [(20e-9, 30e-9), (30e-9, 20e-9)])
def test_stepped_settling_takes_the_worst(first, second):
    table = stepped_table([(1.4, first), (0.4, 25e-9), (1.4, second), (0.4, 15e-9)])
    rise, fall = fit.stepped_settling(table)
    assert rise == pytest.approx(30.0 * math.log(1.0 / 0.5e-3), abs=0.5)
    assert fall == pytest.approx(25.0 * math.log(1.0 / 0.5e-3), abs=0.5)


def test_stepped_settling_needs_both_directions():
    with pytest.raises(FitError):
        fit.stepped_settling(stepped_table([(1.4, 20e-9)]))


@pytest.mark.parametrize("model, transistors, error", [
    ((180.0, 100.0), (200.0, 96.0), 10.0), ((100.0, 180.0), (96.0, 200.0), 10.0)])
def test_settle_error_takes_the_worse(model, transistors, error):
    assert fit.settle_error(model, transistors) == pytest.approx(error)


def test_settle_error_rejects_zero():
    with pytest.raises(FitError):
        fit.settle_error((100.0, 0.0), (100.0, 90.0))


# parameter files

def test_parameters_round_trip(tmp_path):
    parameters = {name: float(k) + 0.5 for k, name in enumerate(fit.MODEL_PARAMETERS)}
    path = tmp_path / "parameters.txt"
    fit.write_parameters(path, parameters)
    assert fit.read_parameters(path) == parameters


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("gain = 2\ntau: 28\n")
    with pytest.raises(FitError):
        fit.read_parameters(path)
    path.write_text("gain = 2\n")
    with pytest.raises(FitError):
        fit.read_parameters(path)
    with pytest.raises(FitError):
        fit.read_parameters(tmp_path / "none.txt")


@pytest.mark.parametrize("knee", [2e-3, 30e-3, 0.3])
def test_solve_knee(knee):
    settle = fit.move_settle(0.5, 5e-9, 250e6, knee, 28e-9)
    assert fit.solve_knee(settle, 0.5, 5e-9, 250e6, 28e-9) == pytest.approx(knee, rel=1e-6)


def test_move_settle():
    # 5 ns dead, 0.47 V at 250 V/us, then one pole of 28 ns from 30 mV to 0.5 mV
    assert fit.move_settle(0.5, 5e-9, 250e6, 30e-3, 28e-9) == pytest.approx(
        5e-9 + 0.47 / 250e6 + 28e-9 * math.log(60))
    # a move smaller than the knee settles with the pole from its start
    assert fit.move_settle(0.02, 5e-9, 250e6, 30e-3, 28e-9) == pytest.approx(5e-9 + 28e-9 * math.log(40))


def test_solve_knee_floor():
    # a step that settles as soon as it has slewed needs no knee above the band
    assert fit.solve_knee(5e-9, 0.5, 5e-9, 250e6, 28e-9) == fit.SETTLE_BAND


def test_solve_knee_out_of_reach_keeps_the_slowest_move():
    # slower than one pole from the whole move: the largest knee, and a note
    fit.NOTES.clear()
    knee = fit.solve_knee(400e-9, 0.5, 5e-9, 250e6, 28e-9)
    assert knee == pytest.approx(min(0.5, 28e-9 * 250e6))
    assert fit.move_settle(0.5, 5e-9, 250e6, knee, 28e-9) < 400e-9
    assert len(fit.NOTES) == 1 and "slower than one pole" in fit.NOTES[0]
    fit.NOTES.clear()


# array run

def test_array_source():
    text = fit.array_source(1.8, 0.6)
    assert "xload" not in text and "2 pF directly on the output" not in text
    adc = [line for line in text.splitlines() if line.startswith("xadc")]
    assert len(adc) == 1 and " track_array " in adc[0] and " track " not in adc[0]
    # out is held at 1.4 V, taken to the reset level, and stepped to 0.4 V as the array joins
    vref = fit.pwl_points(text, "vvref", 1.8)
    assert [value for when, value in vref] == pytest.approx([0.4, 0.4, 1.2, 1.2, 1.4])
    track = fit.pwl_points(text, "vtrack_array", 1.8)
    assert [value for when, value in track] == [0, 0, 1.8, 1.8, 0, 0, 1.8]
    assert track[-2][0] == vref[-2][0] == pytest.approx(fit.ARRAY_EDGE)
    control = text[text.index(".control"):text.index(".endc")]
    assert "wrdata array.txt out adc" in control and "slew.txt" not in control


def array_table(start, final, knee, reset_level=0.6, before=None):
    time = np.arange(0.0, fit.ARRAY_STOP + 0.05e-9, 0.1e-9)
    join = fit.ARRAY_EDGE + 0.5 * fit.ARRAY_RAMP
    move = model_move(time - join, start, final, 250e6, 5e-9, knee, 28e-9)
    adc = np.where(time < join, 1.4, move)
    out = np.where(time < join, reset_level if before is None else before, move)
    return {"time": time, "out": out, "adc": adc}


def test_array_fall():
    table = array_table(0.86, 0.4, 20e-3)
    settle, held, final = fit.array_fall(table, 0.6)
    assert (held, final) == (pytest.approx(1.4), pytest.approx(0.4))
    assert settle == pytest.approx(fit.move_settle(0.46, 5e-9, 250e6, 20e-3, 28e-9), abs=0.2e-9)


@pytest.mark.parametrize("options", [{"before": 0.65}, {"final": 1.0}])
def test_array_fall_refuses(options):
    arguments = dict({"start": 0.86, "final": 0.4, "knee": 20e-3}, **options)
    with pytest.raises(FitError):
        fit.array_fall(array_table(**arguments), 0.6)
