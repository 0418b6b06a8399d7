import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import spectrum  # noqa: E402
from spectrum import SpectrumError  # noqa: E402

POINTS = 4096
CYCLES = 449


def tone(harmonics=(), noise=0.0, cycles=CYCLES, points=POINTS, amplitude=0.6):
    phase = 2 * np.pi * cycles * np.arange(points) / points + 0.3
    samples = 0.9 + amplitude * np.sin(phase)
    for order, size in harmonics:
        samples += size * np.sin(order * phase + 0.7)
    if noise:
        samples += noise * np.random.default_rng(3).standard_normal(points)
    return samples


@pytest.mark.parametrize("second, third", [(60e-6, 20e-6), (20e-6, 60e-6)])
def test_known_distortion(second, third):
    result = spectrum.figures(tone([(2, second), (3, third)]), CYCLES)
    assert result["amplitude_v"] == pytest.approx(0.6, rel=1e-9)
    assert result["thd_db"] == pytest.approx(10 * math.log10((second ** 2 + third ** 2) / 0.6 ** 2), abs=1e-6)
    assert result["sfdr_db"] == pytest.approx(20 * math.log10(0.6 / max(second, third)), abs=1e-6)
    assert result["spur_bin"] == (2 * CYCLES if second > third else 3 * CYCLES)
    assert result["sndr_db"] == pytest.approx(result["thd_db"] * -1, abs=1e-6)


def test_folded_harmonic():
    # the second harmonic of 1985 cycles lies above half the record and folds to bin 4096 - 3970
    result = spectrum.figures(tone([(2, 100e-6), (3, 1e-6)], cycles=1985), 1985)
    assert result["spur_bin"] == 126
    assert result["thd_db"] == pytest.approx(10 * math.log10((100e-6 ** 2 + 1e-6 ** 2) / 0.6 ** 2), abs=1e-6)


def test_noise_sets_sndr():
    result = spectrum.figures(tone([(2, 1e-6)], noise=200e-6), CYCLES)
    expected = 10 * math.log10(0.6 ** 2 / 2 / 200e-6 ** 2)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.2)
    assert result["enob"] == pytest.approx((expected - 1.76) / 6.02, abs=0.05)
    assert result["sfdr_db"] > result["sndr_db"]


@pytest.mark.parametrize("cycles", [448, 0, 2048])
def test_incoherent_record_fails(cycles):
    with pytest.raises(SpectrumError):
        spectrum.figures(tone([(2, 1e-5)], cycles=max(cycles, 1)), cycles)


def test_wrong_tone_fails():
    with pytest.raises(SpectrumError):
        spectrum.figures(tone([(2, 1e-5)]), 451)


def test_short_or_broken_records_fail():
    with pytest.raises(SpectrumError):
        spectrum.figures(tone([(2, 1e-5)])[:3000], CYCLES)
    samples = tone([(2, 1e-5)])
    samples[10] = np.nan
    with pytest.raises(SpectrumError):
        spectrum.figures(samples, CYCLES)
    with pytest.raises(SpectrumError):
        spectrum.figures(np.full(POINTS, 0.9), CYCLES)


def test_spectrum_in_dbc():
    level = spectrum.spectrum_db(tone([(3, 0.6e-3)]))
    assert level[CYCLES] == pytest.approx(0.0, abs=1e-9)
    assert level[3 * CYCLES] == pytest.approx(-60.0, abs=1e-6)
    assert level[0] > 0


def run_script(path, *arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", "spectrum.py"), str(path)]
                          + [str(argument) for argument in arguments], capture_output=True, text=True)


def write_samples(path, samples):
    with open(path, "w") as handle:
        handle.write("frame sample clean\n")
        for number, value in enumerate(samples, 1):
            handle.write(f"{number} {value:.9f} {value:.9f}\n")


def test_script_prints_figures(tmp_path):
    path = tmp_path / "samples.txt"
    write_samples(path, np.concatenate([np.full(5, 0.4), tone([(3, 30e-6)])]))
    process = run_script(path, CYCLES)
    assert process.returncode == 0, process.stderr
    figures = dict(line.split(" = ") for line in process.stdout.splitlines())
    assert float(figures["thd_db"]) == pytest.approx(20 * math.log10(30e-6 / 0.6), abs=1e-3)


def test_script_fails_on_garbled_file(tmp_path):
    path = tmp_path / "samples.txt"
    write_samples(path, tone([(3, 30e-6)]))
    lines = path.read_text().splitlines()
    lines[100] = "100 0.9x 0.9"
    path.write_text("\n".join(lines) + "\n")
    process = run_script(path, CYCLES)
    assert process.returncode == 2 and process.stdout == "" and "not a number" in process.stderr
    assert run_script(tmp_path / "none.txt", CYCLES).returncode == 2
    write_samples(path, tone([(3, 30e-6)])[:100])
    assert run_script(path, CYCLES).returncode == 2
