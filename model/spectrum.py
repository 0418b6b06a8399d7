import argparse
import math
import os
import sys

import numpy as np

HARMONICS = range(2, 10)


class SpectrumError(Exception):
    pass


def read_samples(path, column="sample"):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SpectrumError(f"{path}: {error.strerror}")
    if not lines or column not in lines[0]:
        raise SpectrumError(f"{path}: no column {column} in its first line")
    index = lines[0].index(column)
    values = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(lines[0]):
            raise SpectrumError(f"{path}:{number}: {len(words)} fields under a header of {len(lines[0])}")
        try:
            values.append(float(words[index]))
        except ValueError:
            raise SpectrumError(f"{path}:{number}: '{words[index]}' is not a number")
    return np.array(values)


def folded_bin(harmonic, cycles, points):
    position = (harmonic * cycles) % points
    return points - position if position > points // 2 else position


def figures(samples, cycles):
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    if points < 16 or points & (points - 1):
        raise SpectrumError(f"{points} samples, a power of two of at least 16 is needed")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("a sample is not a finite number")
    if not 0 < cycles < points // 2 or math.gcd(cycles, points) != 1:
        raise SpectrumError(f"{cycles} cycles in {points} samples is not coherent with distinct phases")

    amplitude = np.abs(np.fft.rfft(samples)) * 2.0 / points
    amplitude[points // 2] /= 2.0
    power = 0.5 * amplitude ** 2
    power[points // 2] *= 2.0
    if int(np.argmax(power[1:])) + 1 != cycles:
        raise SpectrumError(f"the largest bin is not bin {cycles}, so the record holds no such tone")

    signal = power[cycles]
    harmonic_bins = sorted({folded_bin(h, cycles, points) for h in HARMONICS} - {0, cycles})
    distortion = float(np.sum(power[harmonic_bins]))
    others = power.copy()
    others[[0, cycles]] = 0.0
    rest = float(np.sum(others))
    spur = float(np.max(others))
    if distortion <= 0 or rest <= 0:
        raise SpectrumError("the record holds nothing but its tone, so its ratios are unbounded")
    sndr = 10 * math.log10(signal / rest)
    return {"amplitude_v": float(amplitude[cycles]), "thd_db": 10 * math.log10(distortion / signal),
            "sfdr_db": 10 * math.log10(signal / spur), "sndr_db": sndr, "enob": (sndr - 1.76) / 6.02,
            "spur_bin": int(np.argmax(others))}


def spectrum_db(samples):
    # each bin against the largest one above dc, so that the tone reads 0 dB
    samples = np.asarray(samples, dtype=float)
    amplitude = np.abs(np.fft.rfft(samples)) * 2.0 / len(samples)
    amplitude[0] /= 2.0
    peak = amplitude[1:].max()
    return 20 * np.log10(np.maximum(amplitude, 1e-12 * peak) / peak)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("samples", help="file with a 'sample' column, one row per frame")
    parser.add_argument("cycles", type=int, help="input cycles in the record")
    parser.add_argument("--points", type=int, default=4096, help="the last this many samples are used")
    parser.add_argument("--column", default="sample")
    arguments = parser.parse_args()
    try:
        samples = read_samples(arguments.samples, arguments.column)
        if len(samples) < arguments.points:
            raise SpectrumError(f"{arguments.samples}: {len(samples)} samples, {arguments.points} needed")
        result = figures(samples[-arguments.points:], arguments.cycles)
    except SpectrumError as error:
        print(f"{os.path.basename(sys.argv[0])}: {error}", file=sys.stderr)
        sys.exit(2)
    for name in ("amplitude_v", "thd_db", "sfdr_db", "sndr_db", "enob"):
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    main()
