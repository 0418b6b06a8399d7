import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveforms  # noqa: E402

COLUMNS = ["time", "clk", "track", "adc", "top", "hold", "vin", "vref"]
POINTS = 64
HARMONICS = range(2, 10)


def folded_bin(harmonic, cycles):
    position = (harmonic * cycles) % POINTS
    return POINTS - position if position > POINTS // 2 else position


def read_params(folder):
    path = os.path.join(folder, "thd_params.txt")
    values = waveforms.read_params(folder, "thd_params.txt", ["cycles", "gain"])
    value = values["cycles"]
    cycles = int(round(value))
    # an odd count below half the record makes every sample a new phase of the input
    if abs(value - cycles) > 1e-6 or cycles % 2 == 0 or not 0 < cycles < POINTS // 2:
        raise waveforms.InputError(f"{path}: {value} is not an odd number of cycles below {POINTS // 2}")
    return cycles, waveforms.read_gain(folder, "thd_params.txt")


def distortion(samples, targets, cycles):
    # (thd in dB, fundamental amplitude, reason when the record is not usable)
    worst = int(np.argmax(np.abs(samples - targets)))
    if abs(samples[worst] - targets[worst]) > 20e-3:
        return None, None, (f"sample {worst + 1} of {POINTS} lies "
                            f"{1e3 * (samples[worst] - targets[worst]):+.1f} mV from its target")
    spectrum = np.fft.rfft(samples) / POINTS
    amplitude = 2 * np.abs(spectrum)
    amplitude[POINTS // 2] /= 2
    fundamental = int(np.argmax(amplitude[1:])) + 1
    if fundamental != cycles:
        return None, None, f"largest bin is {fundamental}, not {cycles}, so the record is not coherent"
    if not 0.55 <= amplitude[cycles] <= 0.65:
        return None, None, f"fundamental amplitude is {amplitude[cycles]:.4f} V"
    power = sum(amplitude[folded_bin(h, cycles)] ** 2 for h in HARMONICS)
    if power == 0:
        return None, amplitude[cycles], "harmonic power is exactly zero"
    return 10 * np.log10(power / amplitude[cycles] ** 2), amplitude[cycles], None


def measure(folder):
    table = waveforms.read_table(folder, "thd.txt", COLUMNS, min_rows=10)
    cycles, gain = read_params(folder)
    array = waveforms.read_array(folder)
    report = waveforms.Report()
    names = ["thd_db", "amplitude_v", "thd_instant_db"]

    # the record is the last 64 frames; the ones before are the stage's warm-up
    frame_list = waveforms.complete(waveforms.frames(table, gain, array))[-POINTS:]
    if len(frame_list) < POINTS:
        report.skip(names, f"{len(frame_list)} sampled frames at the end of the run, {POINTS} needed")
        return report
    problem = waveforms.unsampled(frame_list)
    if problem is not None:
        report.skip(names, problem)
        return report
    targets = np.array([frame.target for frame in frame_list])

    thd, amplitude, reason = distortion(np.array([frame.sample for frame in frame_list]), targets, cycles)
    if amplitude is None:
        report.skip(names[:2], reason)
    else:
        if thd is None:
            report.skip(names[0], reason)
        else:
            report.figure(names[0], thd)
        report.figure(names[1], amplitude)

    # the same frames on out at the sampling instant, beside the held value
    thd, amplitude, reason = distortion(np.array([frame.instant for frame in frame_list]), targets, cycles)
    if thd is None:
        report.skip(names[2], reason)
    else:
        report.figure(names[2], thd)
    return report


if __name__ == "__main__":
    waveforms.run(measure)
