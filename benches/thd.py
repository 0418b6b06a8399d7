import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveforms  # noqa: E402

COLUMNS = ["time", "clk", "track", "adc", "vin", "vref"]
POINTS = 64
HARMONICS = range(2, 10)


def folded_bin(harmonic, cycles):
    position = (harmonic * cycles) % POINTS
    return POINTS - position if position > POINTS // 2 else position


def input_cycles(folder):
    path = os.path.join(folder, "thd_params.txt")
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise waveforms.InputError(f"{path}: {error.strerror}")
    if len(words) != 3 or words[:2] != ["cycles", "="]:
        raise waveforms.InputError(f"{path}: no line 'cycles = number'")
    try:
        value = float(words[2])
    except ValueError:
        raise waveforms.InputError(f"{path}: {words[2]} is not a number")
    cycles = int(round(value))
    # an odd count below half the record makes every sample a new phase of the input
    if abs(value - cycles) > 1e-6 or cycles % 2 == 0 or not 0 < cycles < POINTS // 2:
        raise waveforms.InputError(f"{path}: {value} is not an odd number of cycles below {POINTS // 2}")
    return cycles


def measure(folder):
    table = waveforms.read_table(folder, "thd.txt", COLUMNS, min_rows=10)
    cycles = input_cycles(folder)
    report = waveforms.Report()
    names = ["thd_db", "amplitude_v"]

    frame_list = waveforms.complete(waveforms.frames(table))[-POINTS:]
    if len(frame_list) < POINTS or any(frame.sample is None for frame in frame_list):
        report.skip(names, f"fewer than {POINTS} sampled frames at the end of the run")
        return report
    samples = np.array([frame.sample for frame in frame_list])
    targets = np.array([frame.target for frame in frame_list])
    worst = int(np.argmax(np.abs(samples - targets)))
    if abs(samples[worst] - targets[worst]) > 20e-3:
        report.skip(names, f"sample {worst + 1} of {POINTS} lies "
                    f"{1e3 * (samples[worst] - targets[worst]):+.1f} mV from its target")
        return report

    spectrum = np.fft.rfft(samples) / POINTS
    amplitude = 2 * np.abs(spectrum)
    amplitude[POINTS // 2] /= 2
    fundamental = int(np.argmax(amplitude[1:])) + 1
    if fundamental != cycles:
        report.skip(names, f"largest bin is {fundamental}, not {cycles}, so the record is not coherent")
        return report
    if not 0.55 <= amplitude[cycles] <= 0.65:
        report.skip(names, f"fundamental amplitude is {amplitude[cycles]:.4f} V")
        return report
    distortion = sum(amplitude[folded_bin(h, cycles)] ** 2 for h in HARMONICS)
    if distortion == 0:
        report.skip("thd_db", "harmonic power is exactly zero")
    else:
        report.figure("thd_db", 10 * np.log10(distortion / amplitude[cycles] ** 2))
    report.figure("amplitude_v", amplitude[cycles])
    return report


if __name__ == "__main__":
    waveforms.run(measure)
