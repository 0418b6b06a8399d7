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
