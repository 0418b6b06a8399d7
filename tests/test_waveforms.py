import os
import subprocess
import sys

import numpy as np
import pytest

import generate
import waveforms
from conftest import ROOT


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")


def test_node_names_and_extra_columns(tmp_path):
    write_lines(tmp_path / "probe.txt", [" vdd temp_c v(cs)", " 1.8 27 1e-12", " 1.8 28 2e-12"])
    table = waveforms.read_table(tmp_path, "probe.txt", ["temp_c", "cs"])
    assert list(table["cs"]) == [1e-12, 2e-12]


@pytest.mark.parametrize("lines", [
    ["time clk time adc", "0 0 0 0", "1 1 1 1"],
    ["time adc", "0 0", "2 1", "1 1"],
    ["time adc", "0 0"],
    []])
def test_unusable_tables(tmp_path, lines):
    write_lines(tmp_path / "probe.txt", lines)
    with pytest.raises(waveforms.InputError):
        waveforms.read_table(tmp_path, "probe.txt", ["time", "adc"])


def test_time_mean_weights_by_time():
    time = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 4.0])
    values = np.array([0.0, 0.0, 1.0, 1.0, 1.0, 1.0])
    assert waveforms.mean(time, values, 0.0, 4.0) == pytest.approx((0.05 + 2.9) / 4.0)
    assert waveforms.mean(time, values, 0.5, 1.05) == pytest.approx(0.5 * 0.05 * 0.5 / 0.55)


def test_edges_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    clock = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert waveforms.logic_edges(time, clock, +1) == pytest.approx([0.5])
    assert waveforms.logic_edges(time, clock, -1) == pytest.approx([2.5])
    assert len(waveforms.logic_edges(time, np.full(5, 1e-3), +1)) == 0


def test_folder_from_environment(tmp_path):
    generate.slew_case(tmp_path)
    process = subprocess.run([sys.executable, "benches/slew.py"], cwd=ROOT, capture_output=True, text=True,
                             env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=60)
    assert process.returncode == 0
    assert "sr_rise_vus = " in process.stdout


def held_table(charge, hold_low=None, kick=-0.2):
    # three frames that settle to 1.3, 0.5 and 1.1 V, with charge(k, level) planted on the top
    # plate as it is released and the input switch kicking the floating array by kick
    levels = [1.3, 0.5, 1.1]
    clocked = generate.Clocked([400e-9] * 3, hold_low=hold_low)
    grid = clocked.build()

    def response(k, elapsed, start):
        return levels[k] + (start - levels[k]) * np.exp(-np.clip(elapsed - 5e-9, 0, None) / 10e-9)

    adc, top, held = clocked.array(clocked.adc(response, 0.9), charge, kick)
    table = {"time": grid, "clk": clocked.clk, "track": clocked.track, "adc": adc, "top": top,
             "hold": clocked.hold, "vin": np.full_like(grid, 0.9), "vref": np.full_like(grid, 0.9)}
    return table, levels, clocked


def test_held_value_from_a_planted_charge():
    # 1, 2 and 3 fC on 2 pF move the held value down by 0.5, 1 and 1.5 mV, while the kick
    # moves the array's input side by 0.2 V once track falls
    table, levels, clocked = held_table(lambda k, level: (k + 1) * 1e-15)
    array = waveforms.Array(generate.ARRAY, generate.TOP, generate.VCM)
    frame_list = waveforms.frames(table, 2.0, array)
    assert len(frame_list) == 3
    for k, frame in enumerate(frame_list):
        assert frame.problem is None
        assert frame.sample == pytest.approx(levels[k] - 0.5e-3 * (k + 1), abs=1e-7)
        assert frame.instant == pytest.approx(levels[k], abs=1e-7)
        after = waveforms.at(table["time"], table["adc"], clocked.track_falls[k] + waveforms.HOLD_READ)
        assert after == pytest.approx(levels[k] - 0.2, abs=1e-6)


def test_held_value_by_charge():
    # 2 pF and 20 fF of top plate, released at 0.6 V with 1.1 V on the input side and 4 fC
    # planted; the input side is then kicked down 0.25 V and the top plate follows by C/(C + Cpt)
    array = waveforms.Array(2e-12, 20e-15, 0.6)
    charge = 2e-12 * (0.6 - 1.1) + 20e-15 * 0.6 + 4e-15
    bottom = 1.1 - 0.25
    top = (charge + 2e-12 * bottom) / (2e-12 + 20e-15)
    assert array.held(top, bottom) == pytest.approx(1.1 - 2e-3, abs=1e-9)


def test_held_again_before_the_read():
    table, levels, clocked = held_table(lambda k, level: 0.0, hold_low=5e-9)
    frame_list = waveforms.frames(table, 2.0, waveforms.Array(generate.ARRAY, generate.TOP, generate.VCM))
    assert all(frame.sample is None and "held again" in frame.problem for frame in frame_list)


@pytest.mark.parametrize("top, bottom", [(20e-15, 100e-15), (5e-15, 1e-12), (60e-15, 0.0)])
def test_top_plate_capacitance_from_the_probe(tmp_path, top, bottom):
    generate.write_array(tmp_path, top=top, bottom=bottom)
    array = waveforms.read_array(tmp_path)
    assert array.capacitance == generate.ARRAY
    assert array.top == pytest.approx(top, rel=1e-6)
    assert array.vcm == generate.VCM


@pytest.mark.parametrize("top", [-5e-15, 2e-12])
def test_top_plate_capacitance_out_of_range(tmp_path, top):
    generate.write_array(tmp_path, top=top)
    with pytest.raises(waveforms.InputError):
        waveforms.read_array(tmp_path)
