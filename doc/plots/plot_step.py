import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import waveforms  # noqa: E402

COLUMNS = ["time", "clk", "track", "adc", "vin", "vref", "itail", "isupply"]


def main(folder, output):
    table = waveforms.read_table(folder, "step.txt", COLUMNS)
    frames = [frame for frame in waveforms.frames(table) if frame.high_time and frame.high_time > 1e-6]
    if len(frames) != 2:
        sys.exit(f"expected two stepped frames in {folder}, found {len(frames)}")

    time = table["time"]
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex="col")
    for column, (frame, label) in enumerate(zip(frames, ("rising", "falling"))):
        inside = (time >= frame.rise - 20e-9) & (time <= frame.rise + 400e-9)
        elapsed = 1e9 * (time[inside] - frame.rise)
        final = waveforms.mean(time, table["adc"], frame.window_end - 50e-9, frame.window_end)
        error = 1e3 * (table["adc"][inside] - final)
        axes[0, column].plot(elapsed, table["adc"][inside])
        axes[0, column].set_title(f"{label} 1.0 V step")
        axes[0, column].set_ylabel("ADC array (V)")
        axes[1, column].plot(elapsed, np.clip(error, -5, 5), label="error (mV)")
        axes[1, column].axhline(0.5, color="grey", linewidth=0.5)
        axes[1, column].axhline(-0.5, color="grey", linewidth=0.5)
        tail = axes[1, column].twinx()
        tail.plot(elapsed, 1e6 * table["itail"][inside], color="tab:orange", linewidth=0.8)
        tail.set_ylabel("tail current (uA)", color="tab:orange")
        axes[1, column].set_ylabel("error, clipped (mV)")
        axes[1, column].set_xlabel("time from the clock's rise (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
