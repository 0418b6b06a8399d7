import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveforms  # noqa: E402

COLUMNS = ["time", "clk", "track", "adc", "vin", "vref"]
POINTS = 64
CYCLES = 7
HARMONICS = range(2, 10)


def folded_bin(harmonic):
    position = (harmonic * CYCLES) % POINTS
    return POINTS - position if position > POINTS // 2 else position


def measure(folder):
    table = waveforms.read_table(folder, "thd.txt", COLUMNS, min_rows=10)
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
    if fundamental != CYCLES:
        report.skip(names, f"largest bin is {fundamental}, not {CYCLES}, so the record is not coherent")
        return report
    if not 0.55 <= amplitude[CYCLES] <= 0.65:
        report.skip(names, f"fundamental amplitude is {amplitude[CYCLES]:.4f} V")
        return report
    distortion = sum(amplitude[folded_bin(h)] ** 2 for h in HARMONICS)
    if distortion == 0:
        report.skip("thd_db", "harmonic power is exactly zero")
    else:
        report.figure("thd_db", 10 * np.log10(distortion / amplitude[CYCLES] ** 2))
    report.figure("amplitude_v", amplitude[CYCLES])
    return report


if __name__ == "__main__":
    waveforms.run(measure)
