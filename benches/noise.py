import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveforms  # noqa: E402

BOLTZMANN = 1.380649e-23
MIN_TOP_FREQUENCY = 1e9
# a term has rolled off when its top decade and the tail beyond it, extrapolated at the top
# decade's own slope, hold less than this share of its power
TOP_DECADE_SHARE = 0.01
MIDSCALE = 0.9
MIDSCALE_BAND = 10e-3
# a device is listed when it makes at least this share of a term's power
LISTED_SHARE = 0.02
PARAMS = ["temp_c", "ctot", "cp", "cfb", "cint", "rdc", "fstart", "vout_amplify"]

MOS_PART = re.compile(r"^onoise_total\.m\.(.+?)\.msky130_fd_pr__\w+\.(\w+)$")
MOS_TOTAL = re.compile(r"^onoise_total\.m\.(.+?)\.msky130_fd_pr__\w+$")
KIT_RESISTOR = re.compile(r"^onoise_total_r\.(.+)\.x0\.r\w+?(?:_(1overf|thermal))?$")
BENCH_RESISTOR = re.compile(r"^onoise_total_(r[a-z0-9]+)(?:_(1overf|thermal))?$")


def top_slope(frequency, power):
    # exponent of f in the power density over the top decade, or None where it cannot be fitted
    top = frequency[-1]
    points, samples = waveforms.window(frequency, power, top / 10, top)
    if np.any(samples <= 0) or len(samples) < 3:
        return None
    return float(np.polyfit(np.log(points), np.log(samples), 1)[0])


def tail_beyond(frequency, power):
    # power beyond the last point, for a density that falls as a power of f over its top decade;
    # None where it does not fall faster than 1/f, since such a tail has no end
    top = frequency[-1]
    samples = waveforms.window(frequency, power, top / 10, top)[1]
    if np.all(samples <= 0):
        return 0.0
    slope = top_slope(frequency, power)
    if slope is None or slope >= -1:
        return None
    return float(samples[-1] * top / (-slope - 1))


def integrated(folder, name, scale=1.0):
    # rms of the stage's own density (V) and of the source resistors', each times scale, the reason
    # where there is no figure, and a line on how far the density has rolled off
    table = waveforms.read_table(folder, name, ["frequency", "onoise", "sources"], min_rows=3)
    frequency, total, sources = table["frequency"], scale * table["onoise"], scale * table["sources"]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise waveforms.InputError(f"{name}: frequencies are not positive and increasing")
    if np.any(total < 0) or np.any(sources < 0) or np.any(sources > total * (1 + 1e-9)):
        raise waveforms.InputError(f"{name}: source density negative or above the total")

    # noise powers add, so the stage's own density is what the source resistors leave
    power = np.maximum(total ** 2 - sources ** 2, 0.0)
    own = waveforms.trapezoid(frequency, power)
    from_sources = np.sqrt(waveforms.trapezoid(frequency, sources ** 2))

    # rounding in the written frequency can put the last point a hair under 1 GHz
    top = frequency[-1]
    if top < MIN_TOP_FREQUENCY * (1 - 1e-6):
        return None, from_sources, f"{name} stops at {top:.4g} Hz, below 1 GHz", None
    if own <= 0:
        return None, from_sources, f"{name} holds no noise power of the stage's own", None

    # the density must have rolled off within the sweep; the little beyond it is added
    tail = tail_beyond(frequency, power)
    if tail is None and top_slope(frequency, power) is None:
        return None, from_sources, (f"{name} has points without power of the stage's own in its top "
                                    "decade, so its slope there cannot be read"), None
    if tail is None:
        return None, from_sources, (f"{name} does not fall faster than 1/f over its top decade, "
                                    "so it has not rolled off"), None
    points, samples = waveforms.window(frequency, power, top / 10, top)
    share = (waveforms.trapezoid(points, samples) + tail) / (own + tail)
    if share >= TOP_DECADE_SHARE:
        return None, from_sources, (f"{name} keeps {100 * share:.2f}% of its power in its top decade "
                                    "and beyond, so it has not rolled off"), None
    slope = top_slope(frequency, power)
    rolled = (f"{name} holds {100 * share:.3f}% of its power above {top / 10:.3g} Hz"
              + ("" if slope is None else f", where it falls as f^{slope:.2f}"))
    return np.sqrt(own + tail), from_sources, None, rolled


def device_parts(folder, name):
    path = os.path.join(folder, name)
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise waveforms.InputError(f"{path}: {error.strerror}")
    parts = {}
    for line in lines:
        words = line.split(" = ")
        if len(words) != 2:
            raise waveforms.InputError(f"{path}: unreadable line {line!r}")
        key, text = words[0].strip(), words[1].strip()
        if key.startswith("inoise") or key == "onoise_total" or MOS_TOTAL.match(key):
            continue
        try:
            value = float(text)
        except ValueError:
            raise waveforms.InputError(f"{path}: {key} is not a number")
        mos = MOS_PART.match(key)
        if mos:
            device, kind = mos.group(1), "flicker" if mos.group(2) == "1overf" else "thermal"
        else:
            # the bench's own resistors are counted apart, in noise_sources_uv
            if BENCH_RESISTOR.match(key):
                continue
            resistor = KIT_RESISTOR.match(key)
            if not resistor:
                raise waveforms.InputError(f"{path}: unknown noise source {key}")
            if resistor.group(2) is None:
                continue
            device, kind = resistor.group(1), "flicker" if resistor.group(2) == "1overf" else "thermal"
        entry = parts.setdefault(device, {"flicker": 0.0, "thermal": 0.0})
        entry[kind] += value ** 2
    if not parts:
        raise waveforms.InputError(f"{path}: no device noise listed")
    return parts


def list_devices(report, term, parts, scale=1.0):
    total = sum(entry["flicker"] + entry["thermal"] for entry in parts.values())
    ranked = sorted(parts.items(), key=lambda item: -(item[1]["flicker"] + item[1]["thermal"]))
    for device, entry in ranked:
        power = entry["flicker"] + entry["thermal"]
        if power < LISTED_SHARE * total:
            break
        report.remark(f"{term} term, {device}: {100 * power / total:.1f}% of the power "
                      f"(flicker {1e6 * scale * np.sqrt(entry['flicker']):.4g} uV, "
                      f"thermal {1e6 * scale * np.sqrt(entry['thermal']):.4g} uV)")


def measure(folder):
    params = waveforms.read_table(folder, "noise_params.txt", PARAMS, min_rows=1)
    if len(params["ctot"]) != 1:
        raise waveforms.InputError(f"noise_params.txt: {len(params['ctot'])} rows, one expected")
    value = {name: params[name][0] for name in PARAMS}
    kelvin = value["temp_c"] + 273.15
    ctot, cp, cfb, cint = value["ctot"], value["cp"], value["cfb"], value["cint"]
    if kelvin <= 0 or cfb <= 0 or cint <= 0 or cp < 0 or ctot <= cfb + cp or value["rdc"] <= 0 \
            or value["fstart"] <= 0:
        raise waveforms.InputError("noise_params.txt: temperature, capacitance or dc path out of range")

    # the reset term is the charge held on x, integrated on cint, and reaches the output through
    # the feedback capacitance of the amplify phase
    held = cint / cfb
    reset, reset_sources, reset_reason, reset_rolled = integrated(folder, "noise_reset.txt", held)
    amplify, amplify_sources, amplify_reason, amplify_rolled = integrated(folder, "noise_amplify.txt")
    reset_parts = device_parts(folder, "noise_reset_devices.txt")
    amplify_parts = device_parts(folder, "noise_amplify_devices.txt")
    floor = np.sqrt(BOLTZMANN * kelvin * ctot) / cfb

    # the amplify term counts only above the dc path's corner, and only at midscale
    corner = 1 / (2 * np.pi * value["rdc"] * cfb)
    if value["fstart"] < 10 * corner * (1 - 1e-6):
        amplify, amplify_reason = None, (f"amplify sweep starts at {value['fstart']:.4g} Hz, less than "
                                         f"a decade above the dc path's corner of {corner:.4g} Hz")
    elif abs(value["vout_amplify"] - MIDSCALE) > MIDSCALE_BAND:
        amplify, amplify_reason = None, (f"amplify-phase output at {value['vout_amplify']:.4g} V, "
                                         f"not within {1e3 * MIDSCALE_BAND:.0f} mV of midscale")

    report = waveforms.Report()
    report.figure("noise_floor_uv", 1e6 * floor)
    report.figure("noise_cp_ff", 1e15 * cp)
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
    report.figure("noise_sources_uv", 1e6 * np.hypot(reset_sources, amplify_sources))
    for rolled in (reset_rolled, amplify_rolled):
        if rolled is not None:
            report.remark(rolled)
    list_devices(report, "reset", reset_parts, held)
    list_devices(report, "amplify", amplify_parts)
    report.remark("noise figures are estimates from .noise and kT/C; noise_sources_uv is the bench's "
                  "source resistors, left out of noise_uv")
    return report


if __name__ == "__main__":
    waveforms.run(measure)
