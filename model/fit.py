import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import slew  # noqa: E402
import step  # noqa: E402
import waveforms  # noqa: E402
from waveforms import InputError  # noqa: E402

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
MODEL_SOURCES = ["model/baoslew_model.sv", "model/model_tb.sv"]

# small-step run: 10 mV on the bottom plate of cs, after a sample phase held for 1.9 us
SMALL_STEP = 10e-3
SMALL_CLOCK = 2e-6
SMALL_EDGES = (3e-6, 4.5e-6)
SMALL_STOP = 6e-6

# transfer run: each level passed with vin ramping up, then down, through the clock's rise
RAMP_RATE = 1e6
RAMP_LEAD = 60e-9
RAMP_TAIL = 5e-9
RAMP_LEVELS = [0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
RAMP_FIRST_FRAME = 3
TRACK_CENTRE = 0.9

# the reset error reaches the output about (cs + cf + cp) / cf, or 2.3, times larger
STARTUP_BAND = 0.2e-3
SHARE_DELAY = 2e-9
FINAL_WINDOW = 50e-9
SETTLED_WINDOW = 20e-9
SMOOTHING = 2e-9
# a slope within 5% of one pole's counts as linear settling; a swing of 10 uV past the final value
# counts as a crossing
POLE_MARGIN = 1.05
CROSSING = 10e-6
GRID = 0.1e-9
MODEL_STEP_NS = 0.1
# the falling frame that sets the falling knee: the step deck with its stepped frames moving 0.6 V
# (targets 0.4 V and 1.0 V), so that the 1.0 V frames that the model is judged on stay out of the fit
FRAME_VIN = "pwl(0 0.9 8.5u 0.9 8.505u 0.65 9.5u 0.65 9.505u 0.95 11.6u 0.95 11.605u 0.65)"
KNEE_LIMITS = (1e-5, 0.5)
KNEE_STEPS = 24
VIN_RESOLUTION = 0.5e-9


class FitError(Exception):
    pass


# spice text

def spice_number(token):
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*",
                         token.strip().lower())
    if not match:
        raise FitError(f"'{token}' is not a spice number")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def element_span(lines, name):
    found = [k for k, line in enumerate(lines) if line.split() and line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise FitError(f"{len(found)} lines define {name}, one expected")
    first = found[0]
    last = first + 1
    while last < len(lines) and lines[last].startswith("+"):
        last += 1
    return first, last


def replace_element(text, name, new_lines):
    lines = text.splitlines()
    first, last = element_span(lines, name)
    return "\n".join(lines[:first] + list(new_lines) + lines[last:]) + "\n"


def replace_command(text, command, new_line):
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split() and line.split()[0].lower() == command]
    if len(found) != 1:
        raise FitError(f"{len(found)} '{command}' lines, one expected")
    lines[found[0]] = new_line
    return "\n".join(lines) + "\n"


def element_text(text, name):
    lines = text.splitlines()
    first, last = element_span(lines, name)
    return " ".join([lines[first]] + [line[1:] for line in lines[first + 1:last]])


def pwl_points(text, name, vdd):
    line = element_text(text, name).replace("{vdd}", repr(vdd))
    match = re.search(r"pwl\s*\(([^)]*)\)", line, flags=re.I)
    if not match:
        words = line.split()
        if len(words) == 4:
            return [(0.0, spice_number(words[3]))]
        raise FitError(f"{name} is neither a pwl nor a dc source")
    numbers = [spice_number(word) for word in match.group(1).split()]
    if len(numbers) < 2 or len(numbers) % 2:
        raise FitError(f"{name}: odd count of pwl values")
    points = list(zip(numbers[0::2], numbers[1::2]))
    if any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
        raise FitError(f"{name}: pwl time runs backwards")
    return points


def pwl_value(points, when):
    times, values = zip(*points)
    return float(np.interp(when, times, values))


def logic_events(points, threshold):
    events = [(points[0][0], 1.0 if points[0][1] > threshold else 0.0)]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - threshold) * (v1 - threshold) < 0 or (v0 <= threshold < v1) or (v1 <= threshold < v0):
            when = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
            events.append((when, 1.0 if v1 > threshold else 0.0))
    return events


def analog_events(points, resolution):
    events = [points[0]]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 == v0 or t1 <= t0:
            if v1 != v0:
                events.append((t1, v1))
            continue
        count = max(int(np.ceil((t1 - t0) / resolution)), 1)
        for k in range(1, count + 1):
            events.append((t0 + (t1 - t0) * k / count, v0 + (v1 - v0) * k / count))
    return events


def compose(source, title, header, netlist):
    body = source.splitlines()[1:]
    body = [re.sub(r"^\.include\s+((?:spice|benches)/\S+)",
                   lambda match: ".include " + os.path.join(ROOT, match.group(1)), line, flags=re.I)
            for line in body]
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}"] + body) + "\n"


def bench_source(name):
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        return handle.read()


# runs

def simulate(folder, name, text, outputs):
    os.makedirs(folder, exist_ok=True)
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        trouble = [line.strip() for line in handle
                   if re.search(r"\berror\b|aborted|timestep too small|singular matrix", line, flags=re.I)]
    where = os.path.relpath(log, ROOT)
    if status != 0:
        raise FitError(f"ngspice exited with {status} on {name}, see {where}")
    if trouble:
        raise FitError(f"ngspice reports '{trouble[0]}' on {name}, see {where}")
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            raise FitError(f"{name} wrote no {output}, see {where}")


def report_figures(report, names):
    values = {name: value for name, value, reason in report.lines if name is not None and value is not None}
    reasons = {name: reason for name, value, reason in report.lines if name is not None and value is None}
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{missing[0]} not measured: {reasons.get(missing[0], 'not printed')}")
    return {name: values[name] for name in names}


# measurements

def time_constant(time, out, edge, stop):
    before = waveforms.mean(time, out, edge - SETTLED_WINDOW, edge)
    final = waveforms.mean(time, out, stop - FINAL_WINDOW, stop)
    size = abs(final - before)
    if size < 1e-3:
        raise FitError(f"step at {1e9 * edge:.1f} ns moves out by only {1e3 * size:.3f} mV")
    points, samples = waveforms.window(time, out, edge, stop)
    error = (samples - final) * np.sign(before - final)
    near = np.nonzero(error < 0.3 * size)[0]
    if not len(near):
        raise FitError(f"step at {1e9 * edge:.1f} ns never comes within 30% of its final value")
    start = near[0]
    far = np.nonzero(error[start:] < 0.03 * size)[0]
    if not len(far):
        raise FitError(f"step at {1e9 * edge:.1f} ns never comes within 3% of its final value")
    stop_index = start + far[0]
    used = slice(start, stop_index)
    if stop_index - start < 20 or np.any(error[used] <= 0):
        raise FitError(f"step at {1e9 * edge:.1f} ns: no monotonic decay from 30% to 3% to fit")

    # each half of the decade and a half must give the same time constant
    middle = start + int(np.searchsorted(-error[used], -0.1 * size))
    taus = []
    for part in (slice(start, middle), slice(middle, stop_index)):
        if part.stop - part.start < 5:
            raise FitError(f"step at {1e9 * edge:.1f} ns: too few points between 30% and 3%")
        slope, intercept = np.polyfit(points[part], np.log(error[part]), 1)
        if slope >= 0:
            raise FitError(f"step at {1e9 * edge:.1f} ns: error grows between 30% and 3%")
        taus.append(-1.0 / slope)
    if max(taus) > 1.25 * min(taus):
        raise FitError(f"step at {1e9 * edge:.1f} ns decays with {1e9 * taus[0]:.3g} ns, then "
                       f"{1e9 * taus[1]:.3g} ns, so it is not one pole")
    slope, intercept = np.polyfit(points[used], np.log(error[used]), 1)
    return -1.0 / slope


def large_step(time, out, edge, stop, tau, rate):
    before = waveforms.mean(time, out, edge - SETTLED_WINDOW, edge)
    final = waveforms.mean(time, out, stop - FINAL_WINDOW, stop)
    if abs(final - before) < 0.5:
        raise FitError(f"step at {1e9 * edge:.1f} ns moves out by only {final - before:+.3f} V")
    direction = np.sign(final - before)
    grid = np.arange(edge, stop - FINAL_WINDOW, GRID)
    error = np.interp(grid, time, out) - final
    count = int(round(SMOOTHING / GRID))
    slope = np.convolve(direction * np.gradient(error, grid), np.ones(count) / count, mode="same")

    # the slew line through the steepest point starts the slewing
    steepest = int(np.argmax(slope))
    dead = grid[steepest] - edge - (abs(before - final) - abs(error[steepest])) / rate
    if dead < 0:
        raise FitError(f"step at {1e9 * edge:.1f} ns moves faster than its slew rate allows")

    # slewing ends where the slope falls to that of one pole, or where out passes its final value
    pole = np.convolve(np.abs(error), np.ones(count) / count, mode="same") / tau
    for k in range(steepest, len(grid) - count):
        if direction * error[k] > CROSSING:
            window = (grid >= grid[k]) & (grid <= grid[k] + 100e-9)
            return dead, float(np.max(np.abs(error[window])))
        if slope[k] <= POLE_MARGIN * pole[k]:
            return dead, float(abs(error[k]))
    raise FitError(f"step at {1e9 * edge:.1f} ns is still slewing at the end of its window")


def startup_time(time, out, enabled, clock):
    reference = waveforms.mean(time, out, clock - SETTLED_WINDOW, clock)
    points, samples = waveforms.window(time, out, enabled, clock - SETTLED_WINDOW)
    outside = np.nonzero(np.abs(samples - reference) > STARTUP_BAND)[0]
    if not len(outside):
        raise FitError("out never leaves its reset level after en rises")
    last = points[outside[-1]]
    if last > clock - 10 * SETTLED_WINDOW:
        raise FitError(f"out is still settling {1e9 * (clock - last):.0f} ns before the clock rises")
    earlier = waveforms.mean(time, out, clock - 11 * SETTLED_WINDOW, clock - 10 * SETTLED_WINDOW)
    if abs(earlier - reference) > 0.25 * STARTUP_BAND:
        raise FitError(f"out drifts by {1e6 * (reference - earlier):+.0f} uV over the last "
                       f"{1e9 * 10 * SETTLED_WINDOW:.0f} ns of the held sample phase")
    return last - enabled, reference


def phase_timing(table, frame_list):
    time = table["time"]
    track_rises = waveforms.logic_edges(time, table["track"], +1)
    track_falls = waveforms.logic_edges(time, table["track"], -1)
    on, off = [], []
    for frame in frame_list:
        later = track_rises[track_rises > frame.rise]
        if len(later) and (frame.fall is None or later[0] < frame.fall):
            on.append(later[0] - frame.rise)
        if frame.fall is not None:
            after = track_falls[track_falls > frame.fall - 10e-9]
            if len(after) and (frame.end is None or after[0] < frame.end):
                off.append(after[0] - frame.fall)
    if not on or not off:
        raise FitError("track does not follow the clock")
    return float(np.median(on)), float(np.median(off))


def share_fraction(table, frame_list, reset_level, track_on):
    values = []
    for previous, frame in zip(frame_list, frame_list[1:]):
        if previous.instant is None or abs(reset_level - previous.instant) < 0.2:
            continue
        joined = waveforms.at(table["time"], table["adc"], frame.rise + track_on + SHARE_DELAY)
        values.append((joined - previous.instant) / (reset_level - previous.instant))
    if len(values) < 3:
        raise FitError(f"{len(values)} frames whose array starts 0.2 V from the reset level, 3 needed")
    share = float(np.median(values))
    if not 0 < share <= 1.2:
        raise FitError(f"array shares {share:.3f} of its distance to the reset level")
    return share


def transfer_fit(levels, rates, samples, references):
    levels, rates = np.asarray(levels, float), np.asarray(rates, float)
    samples, references = np.asarray(samples, float), np.asarray(references, float)
    if not (len(levels) == len(rates) == len(samples) == len(references)):
        raise FitError("transfer data of unequal lengths")
    pairs = []
    for level in sorted(set(np.round(levels, 3))):
        here = np.abs(levels - level) < 1e-3
        up = here & (rates > 0)
        down = here & (rates < 0)
        if up.sum() != 1 or down.sum() != 1:
            raise FitError(f"level {level:.3f} V needs exactly one rising and one falling ramp")
        pairs.append((np.flatnonzero(up)[0], np.flatnonzero(down)[0]))
    if len(pairs) < 5:
        raise FitError(f"{len(pairs)} levels, at least 5 needed")

    level = np.array([0.5 * (levels[u] + levels[d]) for u, d in pairs])
    reference = np.array([0.5 * (references[u] + references[d]) for u, d in pairs])
    static = np.array([0.5 * (samples[u] + samples[d]) for u, d in pairs])
    swing = level - reference
    basis = np.column_stack([np.ones_like(swing), swing, swing ** 2, swing ** 3])
    coefficients, *_ = np.linalg.lstsq(basis, static - reference, rcond=None)
    offset, gain, curve2, curve3 = (float(value) for value in coefficients)
    if abs(gain - 2.0) > 0.1:
        raise FitError(f"sampled outputs give a gain of {gain:.4f}, so the stage does not amplify by two")

    lag = np.array([(samples[d] - samples[u]) / (gain * (rates[u] - rates[d])) for u, d in pairs])
    if np.any(lag <= 0):
        raise FitError("a rising ramp samples above its falling twin, so the plates do not lag vin")
    track = np.polyfit(level - TRACK_CENTRE, lag, 2)
    residual = static - reference - basis @ coefficients
    return {"gain": gain, "offset": offset, "curve2": curve2, "curve3": curve3,
            "track_tau": float(track[2]), "track_slope": float(track[1]), "track_curve": float(track[0]),
            "static_residual": float(np.max(np.abs(residual)))}


def stepped_settling(table):
    frame_list = waveforms.frames(table)
    stepped = [k for k, frame in enumerate(frame_list)
               if k > 0 and frame.high_time is not None and frame.high_time > step.STRETCHED]
    settle = {"rise": [], "fall": []}
    for k in stepped:
        change = frame_list[k].target - frame_list[k - 1].target
        if change == 0:
            continue
        result, reason = step.measure_stepped(table, frame_list[k], frame_list[k - 1], None)
        if result is None:
            raise FitError(f"stepped frame at {1e6 * frame_list[k].rise:.3f} us: {reason}")
        settle["rise" if change > 0 else "fall"].append(result["settle"])
    if not settle["rise"] or not settle["fall"]:
        raise FitError("no rising or no falling stepped frame")
    return max(settle["rise"]), max(settle["fall"])


def settle_error(model, transistors):
    if len(model) != len(transistors) or any(value <= 0 for value in list(model) + list(transistors)):
        raise FitError("settling times must be positive and paired")
    return max(abs(m - t) / t * 100.0 for m, t in zip(model, transistors))


# the runs of one corner

def transistor_step(folder, header, netlist):
    text = compose(bench_source("step"), "step: 1.0 V output steps, for the model", header, netlist)
    simulate(folder, "step", text, ["step.txt"])
    figures = report_figures(step.measure(folder), ["settle_rise_ns", "settle_fall_ns"])
    return figures["settle_rise_ns"], figures["settle_fall_ns"]


def slew_run(folder, header, netlist, vdd):
    source = bench_source("slew")
    simulate(folder, "slew", compose(source, "slew: 1 V steps of the amplify-phase network", header, netlist),
             ["slew.txt"])
    rates = report_figures(slew.measure(folder), ["sr_rise_vus", "sr_fall_vus"])
    table = waveforms.read_table(folder, "slew.txt", slew.COLUMNS, min_rows=10)
    points = pwl_points(source, "vvref", vdd)
    edges = [(0.5 * (t0 + t1), v1 - v0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if abs(v1 - v0) > 0.5]
    if len(edges) < 2:
        raise FitError("the slew deck's vref steps less than twice by 1 V")
    return rates, table, edges


def small_step_run(folder, header, netlist, vdd):
    source = bench_source("slew")
    first, second = SMALL_EDGES
    text = replace_element(source, "vvref", [
        f"vvref vref_src 0 pwl(0 0.9 {first:g} 0.9 {first + 0.5e-9:g} {0.9 - SMALL_STEP:g} "
        f"{second:g} {0.9 - SMALL_STEP:g} {second + 0.5e-9:g} 0.9)"])
    text = replace_element(text, "vclk", [f"vclk clk_src 0 pwl(0 0 {SMALL_CLOCK:g} 0 {SMALL_CLOCK + 0.5e-9:g} {{vdd}})"])
    text = replace_command(text, "tran", f"tran 0.1n {SMALL_STOP:g} 0 0.2n")
    simulate(folder, "small", compose(text, "small: 10 mV steps of the amplify-phase network", header, netlist),
             ["slew.txt"])
    table = waveforms.read_table(folder, "slew.txt", slew.COLUMNS, min_rows=10)
    time, out = table["time"], table["out"]
    taus = [time_constant(time, out, first + 0.25e-9, second),
            time_constant(time, out, second + 0.25e-9, SMALL_STOP)]
    if max(taus) > 1.2 * min(taus):
        raise FitError(f"rising and falling small steps give {1e9 * taus[0]:.2f} and {1e9 * taus[1]:.2f} ns")
    enabled = [when for when, value in logic_events(pwl_points(source, "ven", vdd), 0.5 * vdd) if value > 0]
    if not enabled:
        raise FitError("en never rises in the slew deck")
    startup, reset_level = startup_time(time, out, enabled[0], SMALL_CLOCK)
    return float(np.mean(taus)), startup, reset_level


def ramp_points():
    plan = [(level, sign) for level in RAMP_LEVELS for sign in (+1, -1)]
    points = [(0.0, 0.9)]
    schedule = []
    for index, (level, sign) in enumerate(plan):
        rise = (RAMP_FIRST_FRAME + index) * 1e-6
        points.append((rise - RAMP_LEAD, level - sign * RAMP_RATE * RAMP_LEAD))
        points.append((rise + RAMP_TAIL, level + sign * RAMP_RATE * RAMP_TAIL))
        schedule.append((RAMP_FIRST_FRAME + index, sign * RAMP_RATE))
    return points, schedule, RAMP_FIRST_FRAME + len(plan) - 1


def transfer_run(folder, header, netlist, reset_level):
    points, schedule, last = ramp_points()
    source = bench_source("thd")
    lines = ["vvin vin_src 0 pwl(0 0.9"] + [f"+ {when:.6g} {value:.6g}" for when, value in points[1:]] + ["+ )"]
    text = replace_element(source, "vvin", lines)
    text = replace_command(text, "tran", f"tran 0.2n {last + 0.6:g}u 0 1n")
    simulate(folder, "transfer", compose(text, "transfer: sampled levels with vin ramping up and down",
                                         header, netlist), ["thd.txt"])
    table = waveforms.read_table(folder, "thd.txt", ["time", "clk", "track", "adc", "vin", "vref"], min_rows=10)
    frame_list = waveforms.frames(table)
    if len(frame_list) < last:
        raise FitError(f"{len(frame_list)} clock rises in the transfer run, {last} expected")

    levels, rates, samples, references = [], [], [], []
    for number, rate in schedule:
        frame = frame_list[number - 1]
        if frame.instant is None:
            raise FitError(f"frame {number} of the transfer run has no sample")
        levels.append(pwl_value(points, frame.rise))
        rates.append(rate)
        samples.append(frame.instant)
        references.append(frame.vref)
    fitted = transfer_fit(levels, rates, samples, references)
    track_on, track_off = phase_timing(table, frame_list)
    fitted["track_on"], fitted["track_off"] = track_on, track_off
    fitted["share"] = share_fraction(table, frame_list, reset_level, track_on)
    return fitted


def step_stimulus(path, vdd, source=None):
    source = bench_source("step") if source is None else source
    threshold = 0.5 * vdd
    events = []
    for when, value in logic_events(pwl_points(source, "ven", vdd), threshold):
        events += [(when, "en", value), (when, "run", value)]
    events += [(when, "clk", value) for when, value in logic_events(pwl_points(source, "vclk", vdd), threshold)]
    events += [(when, "vin", value) for when, value in analog_events(pwl_points(source, "vvin", vdd), VIN_RESOLUTION)]
    events += [(when, "vref", value) for when, value in analog_events(pwl_points(source, "vvref", vdd), VIN_RESOLUTION)]
    match = re.search(r"^\s*tran\s+\S+\s+(\S+)", source, flags=re.M | re.I)
    if not match:
        raise FitError("the step deck has no tran line")
    events.append((spice_number(match.group(1)), "stop", 0.0))
    events.sort(key=lambda event: event[0])
    with open(path, "w") as handle:
        for when, name, value in events:
            handle.write(f"{1e9 * when:.4f} {name} {value:.9g}\n")


def plusargs(parameters):
    return [f"+{name}={parameters[name]:.9g}" for name in MODEL_PARAMETERS]


MODEL_PARAMETERS = ["sr_rise", "sr_fall", "dead_rise", "dead_fall", "knee_rise", "knee_fall", "tau",
                    "gain", "offset", "curve2", "curve3", "track_tau", "track_slope", "track_curve",
                    "track_centre", "share", "reset_level", "track_on", "track_off", "startup", "noise"]


def compile_model(folder):
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "model.vvp")
    process = subprocess.run(["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, path) for path in MODEL_SOURCES],
                             capture_output=True, text=True)
    if process.returncode != 0:
        raise FitError(f"iverilog failed: {process.stderr.strip()}")
    return binary


def run_model(binary, folder, parameters, arguments):
    process = subprocess.run(["vvp", "-n", binary] + plusargs(parameters) + arguments, cwd=folder,
                             capture_output=True, text=True)
    if process.returncode != 0 or "$finish called" not in process.stdout + process.stderr:
        raise FitError(f"the model run failed: {(process.stdout + process.stderr).strip()[-400:]}")


def model_step(folder, parameters, vdd, source=None):
    binary = compile_model(folder)
    step_stimulus(os.path.join(folder, "stimulus.txt"), vdd, source)
    run_model(binary, folder, parameters, ["+stimulus=stimulus.txt", "+waveform=waveform.txt",
                                           f"+step={MODEL_STEP_NS}", "+seed=1"])
    table = waveforms.read_table(folder, "waveform.txt", ["time", "clk", "track", "clean", "vin", "vref"],
                                 min_rows=10)
    table["adc"] = table.pop("clean")
    return stepped_settling(table)


def frame_source():
    return replace_element(bench_source("step"), "vvin", [f"vvin vin_src 0 {FRAME_VIN}"])


def falling_frame_run(folder, header, netlist):
    # the transistors' falling settle (ns) in a stage frame of another size than the judged one
    text = compose(frame_source(), "frame: 0.6 V output steps, for the model's falling knee", header, netlist)
    simulate(folder, "frame", text, ["step.txt"])
    table = waveforms.read_table(folder, "step.txt", step.COLUMNS, min_rows=10)
    return stepped_settling(table)[1]


def solve_knee(settle_of, target, limits=KNEE_LIMITS, steps=KNEE_STEPS):
    # settle_of(knee), in ns, grows with the knee (V); bisection in log steps
    low, high = limits
    if settle_of(high) < target:
        raise FitError(f"no knee up to {1e3 * high:.0f} mV settles as slowly as {target:.1f} ns")
    if settle_of(low) > target:
        return low
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if settle_of(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fit_knee_fall(folder, parameters, vdd, target):
    source = frame_source()

    def settle_of(knee):
        trial = dict(parameters, knee_fall=knee)
        return model_step(folder, trial, vdd, source)[1]

    return solve_knee(settle_of, target)


def fit_corner(folder, header, netlist, vdd, noise=None):
    rates, slew_table, edges = slew_run(os.path.join(folder, "slew"), header, netlist, vdd)
    tau, startup, reset_level = small_step_run(os.path.join(folder, "small"), header, netlist, vdd)
    transfer = transfer_run(os.path.join(folder, "transfer"), header, netlist, reset_level)

    parameters = {"sr_rise": rates["sr_rise_vus"], "sr_fall": rates["sr_fall_vus"], "tau": 1e9 * tau,
                  "startup": 1e9 * startup, "reset_level": reset_level, "track_centre": TRACK_CENTRE,
                  "noise": 0.0 if noise is None else noise}
    time, out = slew_table["time"], slew_table["out"]
    for k, (edge, bottom_step) in enumerate(edges):
        stop = edges[k + 1][0] if k + 1 < len(edges) else float(time[-1])
        direction = "rise" if bottom_step < 0 else "fall"
        dead, knee = large_step(time, out, edge, stop, tau, 1e6 * parameters[f"sr_{direction}"])
        parameters[f"dead_{direction}"] = 1e9 * dead
        parameters[f"knee_{direction}"] = knee
    if "dead_rise" not in parameters or "dead_fall" not in parameters:
        raise FitError("the slew deck lacks a rising or a falling step")
    for name in ("gain", "offset", "curve2", "curve3", "track_tau", "track_slope", "track_curve", "share"):
        parameters[name] = transfer[name]
    parameters["track_tau"] *= 1e9
    parameters["track_slope"] *= 1e9
    parameters["track_curve"] *= 1e9
    parameters["track_on"] = 1e9 * transfer["track_on"]
    parameters["track_off"] = 1e9 * transfer["track_off"]
    parameters["static_residual"] = transfer["static_residual"]

    # On a falling frame the array's charge sharing sets most of the move, and the slew run's 1 V
    # step (2 pF directly on out) overshoots by tens of mV where the stage's frame overshoots by a
    # few. The falling knee is therefore fitted to the stage's own falling frame of 0.6 V.
    parameters["knee_fall_slew"] = parameters["knee_fall"]
    frame_settle = falling_frame_run(os.path.join(folder, "frame"), header, netlist)
    parameters["frame_settle_fall"] = frame_settle
    parameters["knee_fall"] = fit_knee_fall(os.path.join(folder, "frame_model"), parameters, vdd, frame_settle)
    return parameters


# printed names and units of the fitted parameters
PRINTED = [("sr_rise_vus", "sr_rise", 1), ("sr_fall_vus", "sr_fall", 1), ("dead_rise_ns", "dead_rise", 1),
           ("dead_fall_ns", "dead_fall", 1), ("knee_rise_mv", "knee_rise", 1e3), ("knee_fall_mv", "knee_fall", 1e3),
           ("knee_fall_slew_mv", "knee_fall_slew", 1e3), ("frame_settle_fall_ns", "frame_settle_fall", 1),
           ("tau_ns", "tau", 1), ("gain", "gain", 1), ("offset_mv", "offset", 1e3),
           ("curve2_per_v", "curve2", 1), ("curve3_per_v2", "curve3", 1), ("static_residual_uv", "static_residual", 1e6),
           ("track_tau_ns", "track_tau", 1), ("track_slope_ns_per_v", "track_slope", 1),
           ("track_curve_ns_per_v2", "track_curve", 1), ("share", "share", 1), ("reset_level_v", "reset_level", 1),
           ("track_on_ns", "track_on", 1), ("track_off_ns", "track_off", 1), ("startup_ns", "startup", 1)]


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name in MODEL_PARAMETERS:
            handle.write(f"{name} = {parameters[name]:.9g}\n")


def read_parameters(path):
    parameters = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                if not line.strip():
                    continue
                match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
                if not match:
                    raise FitError(f"{path}:{number}: not 'name = number'")
                parameters[match.group(1)] = float(match.group(2))
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}")
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise FitError(f"{path}: no {missing[0]}")
    return parameters


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set")
    return value


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parameters", help="write the fitted parameters to this file")
    parser.add_argument("--noise-uv", type=float, help="noise rms per sample for the parameter file")
    arguments = parser.parse_args()
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        transistors = transistor_step(os.path.join(folder, "step"), header, netlist)
        parameters = fit_corner(folder, header, netlist, vdd,
                                None if arguments.noise_uv is None else 1e-6 * arguments.noise_uv)
        model = model_step(os.path.join(folder, "model"), parameters, vdd)
        error = settle_error(model, transistors)
    except (FitError, InputError) as error:
        print(f"fit.py: {error}", file=sys.stderr)
        sys.exit(1)

    for printed, name, scale in PRINTED:
        print(f"{printed} = {scale * parameters[name]:.6g}")
    print(f"transistor_settle_rise_ns = {transistors[0]:.6g}")
    print(f"transistor_settle_fall_ns = {transistors[1]:.6g}")
    print(f"model_settle_rise_ns = {model[0]:.6g}")
    print(f"model_settle_fall_ns = {model[1]:.6g}")
    print(f"settle_error_pct = {error:.6g}")
    if arguments.parameters:
        write_parameters(arguments.parameters, parameters)


if __name__ == "__main__":
    main()
