import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveforms  # noqa: E402

COLUMNS = ["time", "clk", "reset_step", "amplify_step", "out"]
STEP = 10e-3
# the output must move by this fraction of the expected step, or the loop did not respond
STEP_BAND = 0.2
# the last 50 ns of each window must lie within this fraction of the step of their mean
SETTLED_BAND = 0.01
FINAL_SPAN = 50e-9
# the reset window closes this long before the clock's edge, ahead of any switch kick
GUARD = 5e-9
# reset: out follows the common-mode input; amplify: out moves against vref by cs/cf, nominally 1
GAIN = {"reset": ("reset_step", +1.0), "amplify": ("amplify_step", -1.0)}


def step_time(time, values):
    # the one input edge: where the input crosses the middle of its total change
    first, last = values[0], values[-1]
    if abs(last - first) < 0.5 * STEP:
        return None
    return waveforms.crossings(time, values, 0.5 * (first + last), np.sign(last - first))


def overshoot(time, out, start, stop, expected):
    before = waveforms.mean(time, out, start - FINAL_SPAN, start)
    final = waveforms.mean(time, out, stop - FINAL_SPAN, stop)
    step = final - before
    if np.sign(step) != np.sign(expected) or abs(step - expected) > STEP_BAND * abs(expected):
        return None, f"out moved by {1e3 * step:.3g} mV, not the expected {1e3 * expected:.3g} mV"
    points, samples = waveforms.window(time, out, stop - FINAL_SPAN, stop)
    if np.max(np.abs(samples - final)) > SETTLED_BAND * abs(step):
        return None, "out has not settled by the end of the window"
    points, samples = waveforms.window(time, out, start, stop)
    beyond = np.max((samples - final) * np.sign(step))
    return 100.0 * max(beyond, 0.0) / abs(step), None


def measure(folder):
    table = waveforms.read_table(folder, "loop_step.txt", COLUMNS, min_rows=10)
    time, clk = table["time"], table["clk"]
    rises = waveforms.logic_edges(time, clk, +1)
    if len(rises) != 1 or waveforms.logic_edges(time, clk, -1).size:
        raise waveforms.InputError("loop_step.txt: the clock must rise exactly once and stay high")
    phase_change = float(rises[0])

    report = waveforms.Report()
    windows = {"reset": (time[0], phase_change - GUARD), "amplify": (phase_change, time[-1])}
    for phase, (begin, end) in windows.items():
        column, gain = GAIN[phase]
        inside = (time >= begin) & (time <= end)
        edges = step_time(time[inside], table[column][inside])
        name = f"overshoot_step_{phase}_pct"
        if edges is None or len(edges) != 1:
            report.skip(name, f"{column} does not step once in the {phase} phase")
            continue
        start = float(edges[0])
        if start - FINAL_SPAN < begin:
            report.skip(name, f"the {phase} step comes too early in its phase")
            continue
        applied = table[column][inside][-1] - table[column][inside][0]
        value, reason = overshoot(time, table["out"], start, end, gain * applied)
        if value is None:
            report.skip(name, f"{phase} phase: {reason}")
        else:
            report.figure(name, value)
    return report


if __name__ == "__main__":
    waveforms.run(measure)
