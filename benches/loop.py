import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveforms  # noqa: E402

COLUMNS = ["frequency", "vfwd_re", "vfwd_im", "vret_re", "vret_im",
           "ifwd_re", "ifwd_im", "iret_re", "iret_im"]


def loop_gain(table):
    vfwd = table["vfwd_re"] + 1j * table["vfwd_im"]
    vret = table["vret_re"] + 1j * table["vret_im"]
    ifwd = table["ifwd_re"] + 1j * table["ifwd_im"]
    iret = table["iret_re"] + 1j * table["iret_im"]
    if np.any(vfwd == 0) or np.any(ifwd == 0):
        raise waveforms.InputError("a forward-side voltage or current is exactly zero")

    # general feedback theorem: combine the voltage and current return ratios
    voltage_ratio = -vret / vfwd
    current_ratio = -iret / ifwd
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossover(frequency, gain):
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] < 1:
        return None, f"|T| is {magnitude[0]:.3g} at the lowest frequency"
    if abs(phase[0]) > 45:
        return None, f"phase of T is {phase[0]:.1f} deg at the lowest frequency, not a negative-feedback loop"
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        return None, f"|T| stays above 1 up to {frequency[-1]:.4g} Hz"
    k = below[0]
    logf = np.log10(frequency[k - 1:k + 1])
    logm = np.log10(magnitude[k - 1:k + 1])
    fraction = (0 - logm[0]) / (logm[1] - logm[0])
    unity = 10 ** (logf[0] + fraction * (logf[1] - logf[0]))
    phase_unity = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return (unity, 180.0 + phase_unity), None


def measure(folder):
    tables = {phase: waveforms.read_table(folder, f"loop_{phase}.txt", COLUMNS, min_rows=3)
              for phase in ("amplify", "reset")}
    report = waveforms.Report()
    for phase, table in tables.items():
        frequency = table["frequency"]
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise waveforms.InputError(f"loop_{phase}.txt: frequencies are not positive and increasing")
        result, reason = crossover(frequency, loop_gain(table))
        if result is None:
            report.skip([f"pm_{phase}_deg", f"ugf_{phase}_mhz"], reason)
        else:
            report.figure(f"pm_{phase}_deg", result[1])
            report.figure(f"ugf_{phase}_mhz", result[0] / 1e6)
    return report


if __name__ == "__main__":
    waveforms.run(measure)
