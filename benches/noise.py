import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveforms  # noqa: E402

BOLTZMANN = 1.380649e-23
MIN_TOP_FREQUENCY = 1e9
TOP_DECADE_SHARE = 0.01


def integrated(folder, name):
    table = waveforms.read_table(folder, name, ["frequency", "onoise"], min_rows=3)
    frequency, density = table["frequency"], table["onoise"]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise waveforms.InputError(f"{name}: frequencies are not positive and increasing")
    power = density ** 2
    total = waveforms.trapezoid(frequency, power)

    # rounding in the written frequency can put the last point a hair under 1 GHz
    top = frequency[-1]
    if top < MIN_TOP_FREQUENCY * (1 - 1e-6):
        return None, f"{name} stops at {top:.4g} Hz, below 1 GHz"
    if total <= 0:
        return None, f"{name} holds no noise power"
    points, samples = waveforms.window(frequency, power, top / 10, top)
    share = waveforms.trapezoid(points, samples) / total
    if share >= TOP_DECADE_SHARE:
        return None, f"{name} keeps {100 * share:.2f}% of its power in its top decade, so it has not rolled off"
    return np.sqrt(total), None


def measure(folder):
    reset, reset_reason = integrated(folder, "noise_reset.txt")
    amplify, amplify_reason = integrated(folder, "noise_amplify.txt")
    params = waveforms.read_table(folder, "noise_params.txt", ["temp_c", "cs", "cf", "cp"], min_rows=1)
    if len(params["cs"]) != 1:
        raise waveforms.InputError(f"noise_params.txt: {len(params['cs'])} rows, one expected")
    kelvin = params["temp_c"][0] + 273.15
    cs, cf, cp = params["cs"][0], params["cf"][0], params["cp"][0]
    if kelvin <= 0 or cs <= 0 or cf <= 0 or cp < 0:
        raise waveforms.InputError("noise_params.txt: temperature or capacitance out of range")
    floor = np.sqrt(BOLTZMANN * kelvin * (cs + cf + cp)) / cf

    report = waveforms.Report()
    report.figure("noise_floor_uv", 1e6 * floor)
    if reset is not None and reset < 0.98 * floor:
        reset_reason = (f"reset term {1e6 * reset:.4g} uV lies below 0.98 times "
                        f"the kT/C floor of {1e6 * floor:.4g} uV")
        reset = None
    if reset is None:
        report.skip("noise_reset_uv", reset_reason)
    else:
        report.figure("noise_reset_uv", 1e6 * reset)
    if amplify is None:
        report.skip("noise_amplify_uv", amplify_reason)
    else:
        report.figure("noise_amplify_uv", 1e6 * amplify)
    if reset is None or amplify is None:
        report.skip("noise_uv", reset_reason if reset is None else amplify_reason)
    else:
        report.figure("noise_uv", 1e6 * np.hypot(reset, amplify))
    report.remark("noise figures are estimates from .noise and kT/C")
    return report


if __name__ == "__main__":
    waveforms.run(measure)
