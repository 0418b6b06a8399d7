import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveforms  # noqa: E402

COLUMNS = ["time", "clk", "track", "adc", "top", "hold", "vin", "vref", "en", "valid"]
# the first run also carries the gain frames and a short drop of en; every run starts the stage from en
RUNS = ["function.txt", "startup_1.txt", "startup_2.txt", "startup_3.txt"]
GAIN_FRAMES = 8
SETTLED_BAND = 0.5e-3
MIN_LATER_SAMPLES = 3
# one run must raise en this close ahead of a clock rise, and no two runs share an offset
NEAR_EDGE = 10e-9
MIN_SPREAD = 100e-9
# valid must have fallen this soon after en falls, which clears its flop directly
VALID_DROP = 20e-9
# vin is read on the loaded node at each clock rise, which the bottom plates still pull by a few
# mV in the first frames after en; the bench's inputs lie at least 80 mV apart
INPUT_MATCH = 10e-3


def gain_frames(frame_list, before=None):
    # the last eight sampled frames, ahead of en's first fall when the run drops en
    if before is not None:
        frame_list = [frame for frame in frame_list if frame.rise < before]
    last = waveforms.complete(frame_list)[-GAIN_FRAMES:]
    if len(last) < GAIN_FRAMES:
        return None, f"fewer than {GAIN_FRAMES} sampled frames at the end of the run"
    problem = waveforms.unsampled(last)
    if problem is not None:
        return None, problem
    inputs = np.array([frame.vin for frame in last])
    samples = np.array([frame.sample for frame in last])
    targets = np.array([frame.target for frame in last])

    ordered = np.sort(inputs)
    if np.any(np.diff(ordered) <= 1e-3):
        return None, "the last eight inputs are not distinct"
    if ordered[-1] - ordered[0] < 0.3:
        return None, f"the last eight inputs span only {ordered[-1] - ordered[0]:.3f} V"
    errors = np.abs(samples - targets) - 0.01 * np.abs(targets)
    worst = int(np.argmax(errors))
    if errors[worst] > 0:
        return None, (f"sample at vin = {inputs[worst]:.3f} V reads {samples[worst]:.4f} V "
                      f"against a target of {targets[worst]:.4f} V")
    return last, None


def en_offset(frame_list, enabled):
    # how long ahead of the next clock rise en rises
    later = [frame.rise for frame in frame_list if frame.rise >= enabled]
    return later[0] - enabled if later else None


def startup_time(table, frame_list, enabled, settled, until=None):
    # settled maps an input to the sample that the stage settles to for it; frames from en's next
    # fall on belong to the next start-up
    time, valid = table["time"], table["valid"]
    if until is not None:
        frame_list = [frame for frame in frame_list if frame.rise < until]
    sampled = [frame for frame in frame_list
               if frame.window_end is not None and frame.window_end > enabled]
    first = next((k for k, frame in enumerate(sampled)
                  if waveforms.logic_high(time, valid, frame.window_end)), None)
    if first is None:
        return None, "valid is never high at a sample after en"

    # every frame from the first valid sample to the end of the start-up input
    start = sampled[first]
    run = [frame for frame in frame_list if frame.rise >= start.rise]
    run = run[:next((k for k, frame in enumerate(run) if abs(frame.vin - start.vin) > INPUT_MATCH), len(run))]
    if len(run) < 1 + MIN_LATER_SAMPLES:
        return None, (f"{len(run) - 1} frames at the start-up input after the first valid sample, "
                      f"at least {MIN_LATER_SAMPLES} needed")
    target = settled(start.vin)
    if target is None:
        return None, f"no settled sample at vin = {start.vin:.3f} V among the gain frames"
    for frame in run:
        if frame.sample is None:
            return None, waveforms.unsampled([frame])
        if abs(frame.sample - target) > SETTLED_BAND:
            return None, (f"sample at {1e6 * frame.window_end:.3f} us lies "
                          f"{1e3 * (frame.sample - target):+.3f} mV from its settled value")
    return start.window_end - enabled, None


def measure_startup(runs, gain_list, gain_reason, report):
    if gain_list is None:
        report.skip("startup_us", f"no settled samples to compare with: {gain_reason}")
        return

    def settled(vin):
        match = [frame.sample for frame in gain_list if abs(frame.vin - vin) <= INPUT_MATCH]
        return match[0] if match else None

    times, offsets, reasons, pulses = [], [], [], []
    for name, (table, frame_list) in runs.items():
        time, en = table["time"], table["en"]
        enables = waveforms.logic_edges(time, en, +1)
        disables = waveforms.logic_edges(time, en, -1)
        edges = sorted([(float(when), +1) for when in enables] + [(float(when), -1) for when in disables])
        directions = [direction for _, direction in edges]
        if directions != [+1, -1] * (len(directions) // 2) + [+1]:
            reasons.append(f"{name}: en rises {len(enables)} and falls {len(disables)} times, "
                           f"from low and ending high expected")
            continue

        for k, enabled in enumerate(enables):
            enabled = float(enabled)
            until = float(disables[k]) if k < len(disables) else None
            offset = en_offset(frame_list, enabled)
            if offset is None:
                reasons.append(f"{name}: no clock rise after en")
                continue
            offsets.append(offset)
            where = f"{name}, en {1e9 * offset:.0f} ns ahead of a clock rise"
            elapsed, reason = startup_time(table, frame_list, enabled, settled, until)
            if elapsed is None:
                reasons.append(f"{where}: {reason}")
            else:
                times.append(elapsed)
                report.remark(f"{where}: start-up {1e6 * elapsed:.3f} us")

        # valid low from en's fall until en rises again
        for disabled, enabled in zip(disables, enables[1:]):
            pulses.append(enabled - disabled)
            points, values = waveforms.window(time, table["valid"], disabled + VALID_DROP, enabled)
            if np.any(values > waveforms.logic_threshold(table["valid"])):
                high = points[np.argmax(values > waveforms.logic_threshold(table["valid"]))]
                reasons.append(f"{name}: valid high at {1e6 * high:.3f} us, "
                               f"{1e9 * (high - disabled):.0f} ns after en fell")

    period = float(np.median(np.diff([frame.rise for frame in runs[RUNS[0]][1]])))
    if not pulses or min(pulses) >= period:
        reasons.append("no run drops en for less than a frame")
    if offsets and min(offsets) > NEAR_EDGE:
        reasons.append(f"no run raises en within {1e9 * NEAR_EDGE:.0f} ns ahead of a clock rise")
    # offsets near both ends of the frame are close too
    ordered = sorted(offsets)
    gaps = [later - earlier for earlier, later in zip(ordered, ordered[1:])]
    if ordered:
        gaps.append(ordered[0] + period - ordered[-1])
    if len(ordered) > 1 and min(gaps) < MIN_SPREAD:
        reasons.append(f"en offsets {', '.join(f'{1e9 * offset:.0f}' for offset in offsets)} ns "
                       f"are not {1e9 * MIN_SPREAD:.0f} ns apart")
    if reasons:
        report.skip("startup_us", "; ".join(reasons))
    else:
        report.figure("startup_us", 1e6 * max(times))


def measure(folder):
    gain = waveforms.read_gain(folder, "function_params.txt")
    array = waveforms.read_array(folder)
    runs = {}
    for name in RUNS:
        table = waveforms.read_table(folder, name, COLUMNS, min_rows=10)
        runs[name] = (table, waveforms.frames(table, gain, array))
    report = waveforms.Report()

    table = runs[RUNS[0]][0]
    disables = waveforms.logic_edges(table["time"], table["en"], -1)
    gain_list, gain_reason = gain_frames(runs[RUNS[0]][1], float(disables[0]) if len(disables) else None)
    measure_startup(runs, gain_list, gain_reason, report)
    if gain_list is None:
        report.skip(["gain", "gain_instant"], gain_reason)
    else:
        inputs = [frame.vin for frame in gain_list]
        report.figure("gain", np.polyfit(inputs, [frame.sample for frame in gain_list], 1)[0])
        # out at the sampling instant of the same frames, beside the held value
        report.figure("gain_instant", np.polyfit(inputs, [frame.instant for frame in gain_list], 1)[0])
    return report


if __name__ == "__main__":
    waveforms.run(measure)
