import argparse
import ast
import math
import operator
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

# array run: the amplify-phase network held static as in the slew run, with the adc stand-in on out
# in place of its 2 pF. The array tracks the high output, out is taken to the reset level, and
# then the bottom plate of cs steps to the low output's level as the array joins, because phi2 and
# track rise together
ARRAY_TRACK = (1.2e-6, 2.0e-6)
ARRAY_RESET = 2.1e-6
ARRAY_EDGE = 3.5e-6
ARRAY_STOP = 5.0e-6
ARRAY_RAMP = 0.5e-9
RESET_TOLERANCE = 20e-3

# the reset error reaches the output about (cs + cf + cp) / cf, or 2.3, times larger
STARTUP_BAND = 0.2e-3
SHARE_DELAY = 2e-9
FINAL_WINDOW = 50e-9
SETTLED_WINDOW = 20e-9
SMOOTHING = 2e-9
GRID = 0.1e-9
MODEL_STEP_NS = 0.1
# the settling band of the step rows, which the knee is solved against
SETTLE_BAND = 0.5e-3
KNEE_STEPS = 60
# the slew deck's windows end this far ahead of the next edge, whose source ramp moves out at once
EDGE_GUARD = 2e-9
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


# deck parameters

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression, values):
    # arithmetic on numbers and known parameters, as ngspice reads a {...} expression
    def value_of(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in values:
                raise FitError(f"'{expression}' uses {node.id}, which the deck does not define")
            return values[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value_of(node.left), value_of(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value_of(node.operand))
        raise FitError(f"'{expression}' is not plain arithmetic")

    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise FitError(f"'{expression}' is not an expression")
    try:
        return value_of(tree.body)
    except ZeroDivisionError:
        raise FitError(f"'{expression}' divides by zero")


def deck_parameters(text, given):
    # .param lines in order, each either a number or a {...} expression; given values (vdd, and
    # gain where signoff sets it) take the place of the deck's own
    values = {name.lower(): float(value) for name, value in given.items()}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*\.param\s+(\w+)\s*=\s*(\{[^}]*\}|\S+)\s*", line, flags=re.I)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name in given:
            continue
        values[name] = evaluate(value[1:-1], values) if value.startswith("{") else spice_number(value)
    return values


def substitute(line, values):
    return re.sub(r"\{([^}]*)\}", lambda match: repr(evaluate(match.group(1), values)), line)


def pwl_points(text, name, vdd, given=None):
    values = deck_parameters(text, dict(given or {}, vdd=vdd))
    line = substitute(element_text(text, name), values)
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


def replace_control(text, new_lines):
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise FitError("no single .control section")
    return "\n".join(lines[:starts[0] + 1] + list(new_lines) + lines[ends[0]:]) + "\n"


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


def large_step(time, out, edge, stop, rate):
    # dead time, size and settling time (s, V, s) of one step of the slew run
    before = waveforms.mean(time, out, edge - SETTLED_WINDOW, edge)
    final = waveforms.mean(time, out, stop - FINAL_WINDOW, stop)
    size = abs(final - before)
    if size < 0.5:
        raise FitError(f"step at {1e9 * edge:.1f} ns moves out by only {final - before:+.3f} V")
    direction = np.sign(final - before)
    grid = np.arange(edge, stop - FINAL_WINDOW, GRID)
    error = np.interp(grid, time, out) - final
    count = int(round(SMOOTHING / GRID))
    slope = np.convolve(direction * np.gradient(error, grid), np.ones(count) / count, mode="same")

    # the slew line through the steepest point starts the slewing
    steepest = int(np.argmax(slope))
    dead = grid[steepest] - edge - (size - abs(error[steepest])) / rate
    if dead < 0:
        raise FitError(f"step at {1e9 * edge:.1f} ns moves faster than its slew rate allows")

    points, samples = waveforms.window(time, out, edge, stop)
    settle = step.settle_time(points, samples, final, SETTLE_BAND)
    if settle is None:
        raise FitError(f"step at {1e9 * edge:.1f} ns never leaves the band about its final value")
    if settle > stop - FINAL_WINDOW - edge:
        raise FitError(f"step at {1e9 * edge:.1f} ns is still settling at the end of its window")
    return dead, size, settle


def move_settle(size, dead, rate, knee, tau, band=SETTLE_BAND):
    # settling time of the model's move of this size from rest: dead time, slew to the knee, one pole
    linear = min(size, knee)
    slewing = max(size - knee, 0.0) / rate
    return dead + slewing + (tau * math.log(linear / band) if linear > band else 0.0)


# what the fit could not match, printed on stderr beside the figures
NOTES = []


def solve_knee(settle, size, dead, rate, tau, band=SETTLE_BAND, steps=KNEE_STEPS):
    # the knee with which the model's move settles when the transistors' does; the model's settle
    # grows with the knee as long as the knee lies below tau times the rate, so bisection in log steps
    high = min(size, tau * rate)
    if move_settle(size, dead, rate, high, tau, band) < settle:
        # the model's slowest move is kept, so that its own settling and its error against the
        # transistors show the miss instead of hiding it behind a failed fit
        NOTES.append(f"the step settles in {1e9 * settle:.1f} ns, slower than one pole of "
                     f"{1e9 * tau:.1f} ns from {1e3 * high:.0f} mV; the knee is taken at "
                     f"{1e3 * high:.0f} mV and the model settles faster than the transistors")
        return high
    low = band
    if move_settle(size, dead, rate, low, tau, band) >= settle:
        return low
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if move_settle(size, dead, rate, middle, tau, band) < settle:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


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


def array_source(vdd, reset_level):
    # the slew deck's vref levels hold out at their sum less vref, so out's levels follow from them
    source = bench_source("slew")
    levels = sorted({value for when, value in pwl_points(source, "vvref", vdd)})
    if len(levels) != 2:
        raise FitError(f"the slew deck's vref takes {len(levels)} levels, two expected")
    low, high = levels
    reset = low + high - reset_level
    first, last = ARRAY_TRACK
    text = replace_element(source, "vvref", [
        f"vvref vref_src 0 pwl(0 {low:g} {ARRAY_RESET:g} {low:g} {ARRAY_RESET + ARRAY_RAMP:g} {reset:.6g} "
        f"{ARRAY_EDGE:g} {reset:.6g} {ARRAY_EDGE + ARRAY_RAMP:g} {high:g})"])

    # the stand-in as the step deck places it, its switch driven by the bench, in place of the 2 pF
    # load and its comment
    lines = text.splitlines()
    first_line = element_span(lines, "xload")[0]
    if first_line and lines[first_line - 1].startswith("*"):
        text = "\n".join(lines[:first_line - 1] + lines[first_line:]) + "\n"
    words = element_text(bench_source("step"), "xadc").split()
    if words.count("track") != 1:
        raise FitError("the step deck's xadc has no single track node")
    text = replace_element(text, "xload", [
        " ".join("track_array" if word == "track" else word for word in words),
        f"vtrack_array track_array 0 pwl(0 0 {first:g} 0 {first + ARRAY_RAMP:g} {{vdd}} {last:g} {{vdd}} "
        f"{last + ARRAY_RAMP:g} 0 {ARRAY_EDGE:g} 0 {ARRAY_EDGE + ARRAY_RAMP:g} {{vdd}})"])
    return replace_control(text, [
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(out) v(adc)",
        f"tran 0.1n {ARRAY_STOP:g} 0 0.2n", "let out = v(out)", "let adc = v(adc)", "wrdata array.txt out adc"])


def array_fall(table, reset_level):
    # settling (s) from the array's join, and the array's held and final levels (V)
    time, adc = table["time"], table["adc"]
    join = ARRAY_EDGE + 0.5 * ARRAY_RAMP
    before = waveforms.mean(time, table["out"], ARRAY_EDGE - SETTLED_WINDOW, ARRAY_EDGE)
    if abs(before - reset_level) > RESET_TOLERANCE:
        raise FitError(f"out sits at {before:.4f} V before the array run's step, not at the reset level "
                       f"{reset_level:.4f} V")
    held = waveforms.mean(time, adc, ARRAY_EDGE - SETTLED_WINDOW, ARRAY_EDGE)
    final = waveforms.mean(time, adc, ARRAY_STOP - FINAL_WINDOW, ARRAY_STOP)
    if held - final < 0.5:
        raise FitError(f"the array run falls from {held:.4f} V to {final:.4f} V, less than 0.5 V")
    points, samples = waveforms.window(time, adc, join, ARRAY_STOP)
    settle = step.settle_time(points, samples, final, SETTLE_BAND)
    if settle is None:
        raise FitError("the array run's output never leaves its band after the join")
    if settle > ARRAY_STOP - FINAL_WINDOW - join:
        raise FitError("the array run is still settling at the end of its window")
    return settle, held, final


def array_run(folder, header, netlist, vdd, reset_level):
    text = array_source(vdd, reset_level)
    simulate(folder, "array", compose(text, "array: the adc array joining the static network", header, netlist),
             ["array.txt"])
    table = waveforms.read_table(folder, "array.txt", ["time", "out", "adc"], min_rows=10)
    return array_fall(table, reset_level)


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


def fit_corner(folder, header, netlist, vdd, noise=None):
    rates, slew_table, edges = slew_run(os.path.join(folder, "slew"), header, netlist, vdd)
    tau, startup, reset_level = small_step_run(os.path.join(folder, "small"), header, netlist, vdd)
    transfer = transfer_run(os.path.join(folder, "transfer"), header, netlist, reset_level)

    parameters = {"sr_rise": rates["sr_rise_vus"], "sr_fall": rates["sr_fall_vus"], "tau": 1e9 * tau,
                  "startup": 1e9 * startup, "reset_level": reset_level, "track_centre": TRACK_CENTRE,
                  "noise": 0.0 if noise is None else noise}

    # each knee is the one with which the model's own move settles a step when the transistors' step
    # does, so that it holds what the slew rate and one pole leave out
    time, out = slew_table["time"], slew_table["out"]
    moves = {}
    for k, (edge, bottom_step) in enumerate(edges):
        stop = edges[k + 1][0] - EDGE_GUARD if k + 1 < len(edges) else float(time[-1])
        direction = "rise" if bottom_step < 0 else "fall"
        rate = 1e6 * parameters[f"sr_{direction}"]
        dead, size, settle = large_step(time, out, edge, stop, rate)
        parameters[f"dead_{direction}"] = 1e9 * dead
        parameters[f"slew_settle_{direction}"] = 1e9 * settle
        parameters[f"knee_{direction}"] = solve_knee(settle, size, dead, rate, tau)
        moves[direction] = (dead, rate)
    if "dead_rise" not in parameters or "dead_fall" not in parameters:
        raise FitError("the slew deck lacks a rising or a falling step")

    # The slew run's falling step, 1 V with 2 pF directly on out, overshoots where the stage's frame
    # barely does, because there the array's charge sets most of the fall. The falling knee is taken
    # from the array run instead, from the move that the model makes in that frame
    parameters["knee_fall_slew"] = parameters["knee_fall"]
    settle, held, final = array_run(os.path.join(folder, "array"), header, netlist, vdd, reset_level)
    start = held + transfer["share"] * (reset_level - held)
    dead, rate = moves["fall"]
    parameters["array_settle_fall"] = 1e9 * settle
    parameters["knee_fall"] = solve_knee(settle, abs(start - final), dead, rate, tau)

    for name in ("gain", "offset", "curve2", "curve3", "track_tau", "track_slope", "track_curve", "share"):
        parameters[name] = transfer[name]
    parameters["track_tau"] *= 1e9
    parameters["track_slope"] *= 1e9
    parameters["track_curve"] *= 1e9
    parameters["track_on"] = 1e9 * transfer["track_on"]
    parameters["track_off"] = 1e9 * transfer["track_off"]
    parameters["static_residual"] = transfer["static_residual"]
    return parameters


# printed names and units of the fitted parameters
PRINTED = [("sr_rise_vus", "sr_rise", 1), ("sr_fall_vus", "sr_fall", 1), ("dead_rise_ns", "dead_rise", 1),
           ("dead_fall_ns", "dead_fall", 1), ("knee_rise_mv", "knee_rise", 1e3), ("knee_fall_mv", "knee_fall", 1e3),
           ("knee_fall_slew_mv", "knee_fall_slew", 1e3), ("slew_settle_rise_ns", "slew_settle_rise", 1),
           ("slew_settle_fall_ns", "slew_settle_fall", 1), ("array_settle_fall_ns", "array_settle_fall", 1),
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


def stage_gain():
    # signoff sets SIGNOFF_GAIN on rows at another gain; the decks' own .param gain holds otherwise
    given = os.environ.get("SIGNOFF_GAIN")
    try:
        overrides = {} if given is None else {"gain": float(given)}
    except ValueError:
        raise FitError(f"SIGNOFF_GAIN = {given!r} is not a number")
    values = deck_parameters(bench_source("step"), overrides)
    if "gain" not in values:
        raise FitError("the step deck sets no gain")
    return values["gain"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parameters", help="write the fitted parameters to this file")
    parser.add_argument("--noise-uv", type=float, help="noise rms per sample for the parameter file")
    parser.add_argument("--fit-only", action="store_true",
                        help="fit and write the parameters, without the comparison with the transistors")
    arguments = parser.parse_args()
    if arguments.fit_only and not arguments.parameters:
        parser.error("--fit-only needs --parameters")
    transistors = model = None
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        gain = stage_gain()
        if gain != 2:
            raise FitError(f"the network has a gain of two only, so nothing is fitted at a gain of {gain:g}")
        if not arguments.fit_only:
            transistors = transistor_step(os.path.join(folder, "step"), header, netlist)
        parameters = fit_corner(folder, header, netlist, vdd,
                                None if arguments.noise_uv is None else 1e-6 * arguments.noise_uv)
        if not arguments.fit_only:
            model = model_step(os.path.join(folder, "model"), parameters, vdd)
            error = settle_error(model, transistors)
        if arguments.parameters:
            write_parameters(arguments.parameters, parameters)
    except (FitError, InputError) as error:
        print(f"fit.py: {error}", file=sys.stderr)
        sys.exit(1)

    for printed, name, scale in PRINTED:
        print(f"{printed} = {scale * parameters[name]:.6g}")
    if arguments.fit_only:
        return
    print(f"transistor_settle_rise_ns = {transistors[0]:.6g}")
    print(f"transistor_settle_fall_ns = {transistors[1]:.6g}")
    print(f"model_settle_rise_ns = {model[0]:.6g}")
    print(f"model_settle_fall_ns = {model[1]:.6g}")
    print(f"settle_error_pct = {error:.6g}")
    for note in NOTES:
        print(f"fit.py: note: {note}", file=sys.stderr)


if __name__ == "__main__":
    main()
