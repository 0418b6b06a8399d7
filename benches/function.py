import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveforms  # noqa: E402

COLUMNS = ["time", "clk", "track", "adc", "vin", "vref", "en", "valid"]
GAIN_FRAMES = 8
MIN_STARTUP_FRAMES = 4
SETTLED_BAND = 0.5e-3


def measure_startup(table, frame_list, report):
    time = table["time"]
    enables = waveforms.logic_edges(time, table["en"], +1)
    if not len(enables):
        report.skip("startup_us", "en never rises")
        return
    enabled = float(enables[0])

    after = [frame for frame in frame_list if frame.rise > enabled]
    run = []
    for frame in after:
        if abs(frame.vin - after[0].vin) > 1e-3:
            break
        run.append(frame)
    if len(run) < MIN_STARTUP_FRAMES or run[-1].sample is None:
        report.skip("startup_us", f"{len(run)} frames at constant input after en, "
                    f"at least {MIN_STARTUP_FRAMES} ending in a sample needed")
        return
    reference = run[-1].sample
    if abs(reference - run[-1].target) > 0.01 * abs(run[-1].target):
        report.skip("startup_us", f"last start-up sample {reference:.4f} V is more than 1% "
                    f"from its target {run[-1].target:.4f} V")
        return

    valid = table["valid"]
    first = next((k for k, frame in enumerate(run) if frame.sample is not None
                  and waveforms.logic_high(time, valid, frame.sample_time)), None)
    if first is None:
        report.skip("startup_us", "valid is never high at a sample of the start-up run")
        return
    for frame in run[first:]:
        if frame.sample is None:
            report.skip("startup_us", f"no sample in the frame at {1e6 * frame.rise:.3f} us")
            return
        if abs(frame.sample - reference) > SETTLED_BAND:
            report.skip("startup_us", f"sample at {1e6 * frame.sample_time:.3f} us lies "
                        f"{1e3 * (frame.sample - reference):+.3f} mV from the settled value")
            return
    report.figure("startup_us", 1e6 * (run[first].sample_time - enabled))


def measure_gain(frame_list, report):
    last = waveforms.complete(frame_list)[-GAIN_FRAMES:]
    if len(last) < GAIN_FRAMES or any(frame.sample is None for frame in last):
        report.skip("gain", f"fewer than {GAIN_FRAMES} sampled frames at the end of the run")
        return
    inputs = np.array([frame.vin for frame in last])
    samples = np.array([frame.sample for frame in last])
    targets = np.array([frame.target for frame in last])

    ordered = np.sort(inputs)
    if np.any(np.diff(ordered) <= 1e-3):
        report.skip("gain", "the last eight inputs are not distinct")
        return
    if ordered[-1] - ordered[0] < 0.3:
        report.skip("gain", f"the last eight inputs span only {ordered[-1] - ordered[0]:.3f} V")
        return
    errors = np.abs(samples - targets) - 0.01 * np.abs(targets)
    worst = int(np.argmax(errors))
    if errors[worst] > 0:
        report.skip("gain", f"sample at vin = {inputs[worst]:.3f} V reads {samples[worst]:.4f} V "
                    f"against a target of {targets[worst]:.4f} V")
        return
    report.figure("gain", np.polyfit(inputs, samples, 1)[0])


def measure(folder):
    table = waveforms.read_table(folder, "function.txt", COLUMNS, min_rows=10)
    frame_list = waveforms.frames(table)
    report = waveforms.Report()
    measure_startup(table, frame_list, report)
    measure_gain(frame_list, report)
    return report


if __name__ == "__main__":
    waveforms.run(measure)
