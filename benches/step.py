import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveforms  # noqa: E402
from waveforms import InputError  # noqa: E402

COLUMNS = ["time", "clk", "track", "adc", "top", "hold", "vin", "vref", "itail", "isupply"]
MIDSCALE = 0.9
STRETCHED = 1.0e-6
FINAL_WINDOW = 50e-9
BOOST_WINDOW = 2e-9
# held-output window, from the clock's rise
DRIFT_START = 0.4e-6
DRIFT_STOP = 1.5e-6
# track can lead the clock's fall by up to 5 ns
DRIFT_SLACK = 10e-9
# design current of the first-stage tail; the idle tail must lie within a factor of two of it
TAIL_DESIGN = 45e-6


def stepped_figures(direction):
    return [f"settle_{direction}_ns", f"settle_fine_{direction}_ns",
            f"overshoot_{direction}_pct", f"tail_boost_{direction}", f"drift_{direction}_mv"]


def held_drift(time, adc, frame):
    # peak to peak, so that a held output that wanders and comes back still counts
    stop = min(frame.rise + DRIFT_STOP, frame.window_end)
    if stop < frame.rise + DRIFT_STOP - DRIFT_SLACK:
        return None
    samples = waveforms.window(time, adc, frame.rise + DRIFT_START, stop)[1]
    return float(samples.max() - samples.min())


def settle_time(points, samples, final, band):
    outside = np.abs(samples - final) > band
    if not outside.any():
        return None
    last = int(np.nonzero(outside)[0][-1])
    if last == len(samples) - 1:
        return points[-1] - points[0]
    level = final + band * np.sign(samples[last] - final)
    crossing = points[last] + (level - samples[last]) * (points[last + 1] - points[last]) \
        / (samples[last + 1] - samples[last])
    return crossing - points[0]


def peak_running_mean(time, current, start, stop):
    # trailing mean over the 2 ns before each instant, evaluated on the rows, the rows shifted
    # by the window and a 0.1 ns grid so that a peak between rows is not missed
    first = start + BOOST_WINDOW
    if stop <= first:
        return None
    rows = time[(time >= first) & (time <= stop)]
    shifted = time[(time + BOOST_WINDOW >= first) & (time + BOOST_WINDOW <= stop)] + BOOST_WINDOW
    grid = np.arange(first, stop, 0.1e-9)
    when = np.concatenate((rows, shifted, grid, [stop]))
    means = (waveforms.running_integral(time, current, when)
             - waveforms.running_integral(time, current, when - BOOST_WINDOW)) / BOOST_WINDOW
    return float(means.max())


def measure_stepped(table, frame, previous, idle_tail):
    time, adc = table["time"], table["adc"]
    if frame.window_end is None:
        return None, "track never falls in the stepped frame"
    if frame.rejoin is None:
        return None, "track never rises in the stepped frame"

    # the array holds the previous sample until it rejoins out
    start = waveforms.at(time, adc, frame.rejoin)
    if abs(start - previous.target) > 10e-3:
        return None, (f"adc starts at {start:.4f} V, {1e3 * (start - previous.target):+.1f} mV "
                      f"from the previous target {previous.target:.4f} V")
    final = waveforms.mean(time, adc, frame.window_end - FINAL_WINDOW, frame.window_end)
    if abs(final - frame.target) > 0.01 * abs(frame.target):
        return None, f"adc ends at {final:.4f} V against a target of {frame.target:.4f} V"
    if abs(final - start) < 0.5 * abs(frame.target - previous.target):
        return None, f"adc moved by only {1e3 * abs(final - start):.1f} mV"

    points, samples = waveforms.window(time, adc, frame.rise, frame.window_end)
    settle = settle_time(points, samples, final, 0.5e-3)
    settle_fine = settle_time(points, samples, final, 0.25e-3)
    if settle is None or settle_fine is None:
        return None, "adc never leaves the band around its final value"
    direction = np.sign(final - start)
    excursion = max(float(np.max(direction * (samples - final))), 0.0) + 0.0

    boost = None
    if idle_tail is not None:
        peak = peak_running_mean(time, table["itail"], frame.rise, frame.window_end)
        boost = None if peak is None else peak / idle_tail
    drift = held_drift(time, adc, frame)
    return {"settle": settle * 1e9, "settle_fine": settle_fine * 1e9,
            "overshoot": 100.0 * excursion / abs(final - start), "boost": boost,
            "drift": None if drift is None else drift * 1e3}, None


def idle_tail_current(table, frame_list, first_stepped):
    idle = None
    for k in range(1, first_stepped):
        frame = frame_list[k]
        high = frame.high_time
        if high is None or high > STRETCHED or frame.window_end is None:
            continue
        if abs(frame.target - frame_list[k - 1].target) <= 10e-3:
            idle = frame
    if idle is None:
        return None, "no idle frame ahead of the first stepped frame"
    return waveforms.mean(table["time"], table["itail"],
                          idle.window_end - FINAL_WINDOW, idle.window_end), None


def boost_base(idle_tail):
    if not 0.5 * TAIL_DESIGN <= idle_tail <= 2.0 * TAIL_DESIGN:
        return (f"idle tail current {1e6 * idle_tail:.4g} uA is not within a factor of two "
                f"of {1e6 * TAIL_DESIGN:.0f} uA")
    return None


def measure_steps(table, frame_list, report):
    stepped = [k for k, frame in enumerate(frame_list)
               if frame.high_time is not None and frame.high_time > STRETCHED]
    if not stepped:
        for direction in ("rise", "fall"):
            report.skip(stepped_figures(direction), "no frame has a stretched amplify phase")
        report.skip("idle_tail_ua", "no frame has a stretched amplify phase")
        return

    idle_tail, idle_reason = idle_tail_current(table, frame_list, stepped[0])
    if idle_tail is not None:
        idle_reason = boost_base(idle_tail)
    divisor = idle_tail if idle_reason is None else None

    groups = {"rise": [], "fall": []}
    for k in stepped:
        if k == 0:
            continue
        change = frame_list[k].target - frame_list[k - 1].target
        if change > 0:
            groups["rise"].append(k)
        elif change < 0:
            groups["fall"].append(k)

    stepping = False
    for direction, members in groups.items():
        names = stepped_figures(direction)
        if not members:
            report.skip(names, f"no stepped frame with a {direction} in its target")
            continue
        results = []
        reason = None
        for k in members:
            result, reason = measure_stepped(table, frame_list[k], frame_list[k - 1], divisor)
            if result is None:
                reason = f"frame at {1e6 * frame_list[k].rise:.3f} us: {reason}"
                break
            results.append(result)
        if reason is not None:
            report.skip(names, reason)
            continue
        stepping = True

        # several stepped frames in one direction give the worst of them
        report.figure(names[0], max(result["settle"] for result in results))
        report.figure(names[1], max(result["settle_fine"] for result in results))
        report.figure(names[2], max(result["overshoot"] for result in results))
        boosts = [result["boost"] for result in results]
        if idle_reason is not None:
            report.skip(names[3], idle_reason)
        elif any(boost is None for boost in boosts):
            report.skip(names[3], "stepped frame shorter than the 2 ns running mean")
        else:
            report.figure(names[3], min(boosts))
        drifts = [result["drift"] for result in results]
        if any(drift is None for drift in drifts):
            report.skip(names[4], f"amplify phase shorter than {1e6 * DRIFT_STOP:.1f} us")
        else:
            report.figure(names[4], max(drifts))

    # the idle tail means something only in a stage that is seen to step
    if idle_tail is None:
        report.skip("idle_tail_ua", idle_reason)
    elif not stepping:
        report.skip("idle_tail_ua", "no stepped frame shows the stage amplifying")
    else:
        report.figure("idle_tail_ua", 1e6 * idle_tail)


def midscale(frame):
    return abs(frame.vin - MIDSCALE) <= 1e-3 and abs(frame.vref - MIDSCALE) <= 1e-3


def measure_quiescent(table, frame_list, report):
    names = ["iq_ua", "offset_mv", "offset_instant_mv"]
    first_off = next((k for k, frame in enumerate(frame_list) if not midscale(frame)), None)
    if first_off is None:
        report.skip(names, "no frame leaves midscale, so the stage is never seen to follow its input")
        return

    # the first frame off midscale shows that the stage was biased and amplifying
    leaving = frame_list[first_off]
    settled = frame_list[first_off - 1] if first_off > 0 else None
    change = leaving.target - (settled.target if settled else MIDSCALE)
    problem = waveforms.unsampled([frame for frame in (settled, leaving) if frame is not None])
    if settled is None:
        reason = "no sample on both sides of the last midscale frame"
    elif problem is not None:
        reason = f"no sample on both sides of the last midscale frame: {problem}"
    elif abs(change) < 0.1:
        reason = f"the first frame off midscale changes the target by only {1e3 * abs(change):.1f} mV"
    elif abs(leaving.sample - settled.sample) < 0.5 * abs(change):
        reason = (f"the held value moved by {1e3 * abs(leaving.sample - settled.sample):.1f} mV when the "
                  f"target moved by {1e3 * abs(change):.1f} mV")
    else:
        reason = None
    if reason is not None:
        report.skip(names, reason)
        return

    good = [frame.sample is not None and abs(frame.sample - MIDSCALE) <= 10e-3
            and frame.end is not None for frame in frame_list[:first_off]]
    last_run = next((k for k in range(first_off - 4, -1, -1) if all(good[k:k + 4])), None)
    if last_run is None:
        report.skip("iq_ua", "fewer than four consecutive midscale frames with samples within 10 mV of 0.9 V")
    else:
        start, stop = frame_list[last_run].rise, frame_list[last_run + 3].end
        report.figure("iq_ua", 1e6 * waveforms.mean(table["time"], table["isupply"], start, stop))

    offset_frame = next((frame for frame in reversed(frame_list[:first_off])
                         if abs(frame.vin - frame.vref) <= 1e-3 and frame.sample is not None), None)
    if offset_frame is None:
        report.skip(names[1:], "no sampled midscale frame")
    else:
        report.figure("offset_mv", 1e3 * (offset_frame.sample - offset_frame.vref))
        report.figure("offset_instant_mv", 1e3 * (offset_frame.instant - offset_frame.vref))


def measure(folder):
    table = waveforms.read_table(folder, "step.txt", COLUMNS, min_rows=10)
    gain = waveforms.read_gain(folder, "step_params.txt")
    array = waveforms.read_array(folder)
    frame_list = waveforms.frames(table, gain, array)
    report = waveforms.Report()
    if not frame_list:
        report.skip(stepped_figures("rise") + stepped_figures("fall")
                    + ["idle_tail_ua", "iq_ua", "offset_mv", "offset_instant_mv"], "clk never rises")
        return report
    measure_steps(table, frame_list, report)
    measure_quiescent(table, frame_list, report)
    return report


if __name__ == "__main__":
    waveforms.run(measure)
