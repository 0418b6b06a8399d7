import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveforms  # noqa: E402

COLUMNS = ["time", "bottom", "out"]
MIN_BOTTOM_STEP = 0.5
SETTLED_WINDOW = 20e-9
SPAN = 0.1
LEVEL_STEP = 1e-3
SIDE_OFFSET = 10e-9


def first_crossings(points, rising, levels):
    # rows before the first crossing of a level all lie below it, so the running maximum finds it
    peak = np.maximum.accumulate(rising)
    after = np.searchsorted(peak, levels, side="left")
    if np.any(after >= len(points)) or np.any(after == 0):
        return None
    before = after - 1
    return points[before] + (levels - rising[before]) * (points[after] - points[before]) \
        / (rising[after] - rising[before])


def steepest_slope(time, out, edge, stop, before, step):
    sign = np.sign(step)
    points, samples = waveforms.window(time, out, edge, stop)
    rising = sign * (samples - before)
    size = abs(step)
    count = int(np.floor((0.6 * size - SPAN) / LEVEL_STEP + 1e-9)) + 1
    levels = 0.2 * size + LEVEL_STEP * np.arange(count)
    if rising[0] >= levels[0]:
        return None, "out is already past 20% of its step at the edge"
    lower = first_crossings(points, rising, levels)
    upper = first_crossings(points, rising, levels + SPAN)
    if lower is None or upper is None:
        return None, "out never crosses 80% of its step before the next edge"
    return float(np.max(SPAN / (upper - lower))) / 1e6, None


def measure(folder):
    table = waveforms.read_table(folder, "slew.txt", COLUMNS, min_rows=10)
    time, bottom, out = table["time"], table["bottom"], table["out"]
    report = waveforms.Report()
    names = {"rise": "sr_rise_vus", "fall": "sr_fall_vus"}

    low, high = float(bottom.min()), float(bottom.max())
    if high - low < MIN_BOTTOM_STEP:
        report.skip(list(names.values()), f"bottom moves by only {high - low:.3f} V")
        return report
    middle = 0.5 * (low + high)

    # a crossing of the middle counts only where bottom moves from one side of it well into the
    # other, so the move from the sampled input to vref at the first clock edge is passed over
    edges = []
    for direction, name in ((-1, "rise"), (+1, "fall")):
        for crossing in waveforms.crossings(time, bottom, middle, direction):
            if crossing - SIDE_OFFSET < time[0] or crossing + SIDE_OFFSET > time[-1]:
                continue
            before = waveforms.at(time, bottom, crossing - SIDE_OFFSET)
            after = waveforms.at(time, bottom, crossing + SIDE_OFFSET)
            if direction * (middle - before) < 0.5 * MIN_BOTTOM_STEP \
                    or direction * (after - middle) < 0.5 * MIN_BOTTOM_STEP:
                continue
            halfway = waveforms.crossings(time, bottom, 0.5 * (before + after), direction)
            nearby = halfway[np.abs(halfway - crossing) <= SIDE_OFFSET]
            edge = nearby[np.argmin(np.abs(nearby - crossing))] if len(nearby) else crossing
            edges.append((float(edge), name))
    edges.sort()

    # the output is inverted, so a falling bottom plate gives the rising output step
    slopes = {"rise": [], "fall": []}
    reasons = {}
    for k, (edge, direction) in enumerate(edges):
        stop = edges[k + 1][0] if k + 1 < len(edges) else float(time[-1])
        where = f"step at {1e9 * edge:.1f} ns"
        if edge - SETTLED_WINDOW < time[0] or stop - SETTLED_WINDOW < edge:
            reasons[direction] = f"{where}: less than 20 ns of settled output on either side"
            continue
        bottom_step = (waveforms.mean(time, bottom, stop - SETTLED_WINDOW, stop)
                       - waveforms.mean(time, bottom, edge - SETTLED_WINDOW, edge))
        if abs(bottom_step) < MIN_BOTTOM_STEP:
            continue
        before = waveforms.mean(time, out, edge - SETTLED_WINDOW, edge)
        after = waveforms.mean(time, out, stop - SETTLED_WINDOW, stop)
        step = after - before
        if not 0.8 <= abs(step) <= 1.2 or np.sign(step) == np.sign(bottom_step):
            reasons[direction] = f"{where}: out moved by {step:+.3f} V for {bottom_step:+.3f} V on bottom"
            continue
        slope, reason = steepest_slope(time, out, edge, stop, before, step)
        if slope is None:
            reasons[direction] = f"{where}: {reason}"
        else:
            slopes[direction].append(slope)

    for direction, name in names.items():
        if direction in reasons:
            report.skip(name, reasons[direction])
        elif not slopes[direction]:
            report.skip(name, f"no bottom-plate step that gives a {direction} of out")
        else:
            report.figure(name, min(slopes[direction]))
    return report


if __name__ == "__main__":
    waveforms.run(measure)
