import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "model"))
import spectra  # noqa: E402
import spectrum  # noqa: E402


def figures(folder, corner):
    values = {}
    with open(os.path.join(folder, "spectra.txt")) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 4 and words[0] == corner and words[2] == "=":
                values[words[1]] = float(words[3])
    return values


def plot_spectrum(folder, output, corner="tt"):
    samples = spectrum.read_samples(os.path.join(folder, corner, "spectrum.txt"))[-spectra.POINTS:]
    level = spectrum.spectrum_db(samples)
    frequency = np.arange(len(level)) / spectra.POINTS
    values = figures(folder, corner)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(frequency[1:], level[1:], linewidth=0.5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-150, 5)
    axes.set_title(f"model at {corner}, {spectra.POINTS} samples, {spectra.MAIN_CYCLES}/{spectra.POINTS} MHz, "
                   f"noise {values['noise_uv']:.0f} uV rms", fontsize=9)
    axes.text(0.98, 0.95, f"SNDR {values['sndr_db']:.1f} dB\nTHD {values['thd_db']:.1f} dB\n"
              f"SFDR {values['sfdr_db']:.1f} dB", transform=axes.transAxes, ha="right", va="top", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def plot_thd(folder, output):
    with open(os.path.join(folder, "thd_frequency.txt")) as handle:
        rows = [line.split() for line in handle if line.strip()]
    frequency = [float(word) for word in rows[0][1:]]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for row in rows[1:]:
        axes.plot(frequency, [float(word) for word in row[1:]], marker="o", markersize=3, label=row[0])
    axes.axhline(-66, color="grey", linewidth=0.5, label="-66 dB")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("THD, noiseless samples (dB)")
    axes.set_title(f"model, {spectra.POINTS} samples at 1 MS/s, 1.2 Vpp output", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    plot_spectrum(sys.argv[1], os.path.join(sys.argv[2], "model_spectrum_tt.png"))
    plot_thd(sys.argv[1], os.path.join(sys.argv[2], "model_thd_frequency.png"))
