import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import noise  # noqa: E402
import waveforms  # noqa: E402

COLUMNS = ["frequency", "onoise", "sources"]
TERMS = [("noise_reset.txt", "reset term, held charge on x over the feedback capacitance"),
         ("noise_amplify.txt", "amplify term, on the ADC array")]


def main(folder, output):
    # the reset file holds the charge on cint, which reaches the output through the feedback capacitance
    params = waveforms.read_table(folder, "noise_params.txt", noise.PARAMS, min_rows=1)
    scales = {"noise_reset.txt": params["cint"][0] / params["cfb"][0], "noise_amplify.txt": 1.0}
    figure, axes = plt.subplots(figsize=(7, 4))
    for name, label in TERMS:
        table = waveforms.read_table(folder, name, COLUMNS)
        frequency = table["frequency"]
        axes.loglog(frequency, 1e9 * scales[name] * table["onoise"], label=label)
        axes.loglog(frequency, 1e9 * scales[name] * table["sources"], linestyle=":", linewidth=0.8,
                    label=f"{label.split(',')[0]}, bench source resistors (left out)")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except waveforms.InputError as error:
        sys.exit(f"plot_noise.py: {error}")
