import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
import waveforms  # noqa: E402

# round numbers, so that each answer can be worked out by hand
PLAIN = {"sr_rise": 100.0, "sr_fall": 200.0, "dead_rise": 5.0, "dead_fall": 3.0, "knee_rise": 0.2,
         "knee_fall": 0.05, "tau": 20.0, "gain": 2.0, "offset": 0.0, "curve2": 0.0, "curve3": 0.0,
         "track_tau": 2.0, "track_slope": 0.0, "track_curve": 0.0, "track_centre": 0.9, "share": 1.0,
         "reset_level": 0.6, "track_on": 5.0, "track_off": 0.5, "startup": 800.0, "noise": 0.0}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return fit.compile_model(str(tmp_path_factory.mktemp("model")))


def frames_stimulus(path, inputs, highs=None, en_at=200.0, first=1000.0, period=1000.0, extra=()):
    # one frame per input: vin changes 300 ns ahead of each clock rise
    events = [(0.0, "vref", 0.9), (0.0, "vin", inputs[0]), (en_at, "en", 1), (en_at, "run", 1)]
    rise = first
    for k, value in enumerate(inputs):
        high = 400.0 if highs is None else highs[k]
        events += [(rise - 300.0, "vin", value), (rise, "clk", 1), (rise + high, "clk", 0)]
        rise += max(period, high + 600.0)
    events += list(extra)
    events.append((rise + 100.0, "stop", 0))
    events.sort(key=lambda event: event[0])
    with open(path, "w") as handle:
        for when, name, value in events:
            handle.write(f"{when:.4f} {name} {value}\n")


def run(binary, folder, parameters, *arguments):
    fit.run_model(binary, str(folder), parameters, list(arguments))


def samples(folder):
    data = np.loadtxt(os.path.join(folder, "samples.txt"), skiprows=1, ndmin=2)
    return data[:, 1], data[:, 2]


def test_step_settles_by_its_equation(binary, tmp_path):
    frames_stimulus(tmp_path / "stimulus.txt", [0.9, 0.9, 0.65, 1.15, 0.65], highs=[400, 400, 400, 1500, 1500])
    run(binary, tmp_path, PLAIN, "+stimulus=stimulus.txt", "+waveform=waveform.txt", "+step=0.1")
    table = waveforms.read_table(str(tmp_path), "waveform.txt", ["time", "clk", "track", "clean", "vin", "vref"])
    table["adc"] = table.pop("clean")
    rise, fall = fit.stepped_settling(table)
    # the array joins the reset level 0.6 V: 0.8 V to rise to 1.4 V, 0.2 V to fall to 0.4 V
    assert rise == pytest.approx(5 + 5 + (0.8 - 0.2) / 0.1 + 20 * math.log(0.2 / 0.5e-3), abs=0.3)
    assert fall == pytest.approx(5 + 3 + (0.2 - 0.05) / 0.2 + 20 * math.log(0.05 / 0.5e-3), abs=0.3)


def test_transfer_and_offset(binary, tmp_path):
    frames_stimulus(tmp_path / "stimulus.txt", [0.9, 0.6, 1.2, 0.75])
    parameters = dict(PLAIN, gain=1.99, offset=1.5e-3, curve3=-0.01)
    run(binary, tmp_path, parameters, "+stimulus=stimulus.txt", "+samples=samples.txt")
    noisy, clean = samples(tmp_path)
    swing = np.array([0.0, -0.3, 0.3, -0.15])
    assert clean == pytest.approx(0.9 + 1.5e-3 + 1.99 * swing - 0.01 * swing ** 3, abs=1e-6)


def test_startup_and_enable(binary, tmp_path):
    # en 300 ns ahead of the first clock: that sample is not amplified, the next one is
    frames_stimulus(tmp_path / "stimulus.txt", [1.1, 1.1, 1.1, 1.1], en_at=700.0,
                    extra=[(2500.0, "en", 0), (2600.0, "en", 1)])
    run(binary, tmp_path, PLAIN, "+stimulus=stimulus.txt", "+samples=samples.txt")
    noisy, clean = samples(tmp_path)
    # en low for 100 ns: the clock 400 ns after its return is too early again
    assert clean == pytest.approx([0.6, 1.3, 0.6, 1.3], abs=1e-6)


def test_enable_falling_freezes_the_output(binary, tmp_path):
    frames_stimulus(tmp_path / "stimulus.txt", [0.9, 1.15], extra=[(2012.0, "en", 0)])
    run(binary, tmp_path, PLAIN, "+stimulus=stimulus.txt", "+samples=samples.txt")
    noisy, clean = samples(tmp_path)
    # 12 ns into the frame: 5 ns to track, 5 ns dead, then 2 ns of the 100 V/us slew from 0.6 V
    assert clean[1] == pytest.approx(0.8, abs=1e-6)


def test_short_sample_phase_leaves_plates_unsettled(binary, tmp_path):
    # the third frame's sample phase lasts 4 ns; vin steps from 0.9 V to 1.1 V just before it
    events = [(0.0, "vref", 0.9), (0.0, "vin", 0.9), (100.0, "en", 1), (100.0, "run", 1),
              (1000.0, "clk", 1), (1400.0, "clk", 0), (2000.0, "clk", 1), (2400.0, "vin", 1.1),
              (2600.0, "clk", 0), (2604.5, "clk", 1), (3004.5, "clk", 0), (4004.5, "clk", 1),
              (4404.5, "clk", 0), (4500.0, "stop", 0)]
    with open(tmp_path / "stimulus.txt", "w") as handle:
        for when, name, value in events:
            handle.write(f"{when} {name} {value}\n")
    run(binary, tmp_path, PLAIN, "+stimulus=stimulus.txt", "+samples=samples.txt")
    noisy, clean = samples(tmp_path)
    # the plates start from vref and the 0.9 V output, then follow 1.1 V for 4 ns with tau 2 ns
    held = 1.1 + (0.9 - 1.1) * math.exp(-4.0 / 2.0)
    assert clean[2] == pytest.approx(0.9 + 2 * (held - 0.9), abs=1e-5)
    assert clean[3] == pytest.approx(1.3, abs=1e-6)


def test_run_low_holds_the_sample_phase(binary, tmp_path):
    frames_stimulus(tmp_path / "stimulus.txt", [0.9, 0.9, 0.9], extra=[(1500.0, "run", 0)])
    run(binary, tmp_path, PLAIN, "+stimulus=stimulus.txt", "+samples=samples.txt")
    noisy, clean = samples(tmp_path)
    assert len(clean) == 1


@pytest.mark.parametrize("rms", [0.5e-3, 2e-3])
def test_noise_is_seeded_and_apart_from_the_clean_copy(binary, tmp_path, rms):
    frames_stimulus(tmp_path / "stimulus.txt", [1.0] * 300)
    parameters = dict(PLAIN, noise=rms)
    run(binary, tmp_path, parameters, "+stimulus=stimulus.txt", "+samples=samples.txt", "+seed=7")
    noisy, clean = samples(tmp_path)
    assert np.all(np.abs(clean - 1.1) < 1e-6)
    assert np.std(noisy - clean) == pytest.approx(rms, rel=0.15)
    first = noisy.copy()
    run(binary, tmp_path, parameters, "+stimulus=stimulus.txt", "+samples=samples.txt", "+seed=7")
    assert np.array_equal(samples(tmp_path)[0], first)
    run(binary, tmp_path, parameters, "+stimulus=stimulus.txt", "+samples=samples.txt", "+seed=8")
    assert not np.array_equal(samples(tmp_path)[0], first)
