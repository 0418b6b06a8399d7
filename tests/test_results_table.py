import os
import subprocess
import sys

import pytest

import generate
from conftest import ROOT

LABELS = {
    "settle_rise": "settling, rising 1.0 V step, 0.5 mV",
    "slew_fall": "slew rate, falling",
    "function": "gain from held samples",
    "startup": "start-up, en to first good sample",
    "settle_fall_mismatch": "settling, falling step, mismatch",
    "tail_boost_rise_mismatch": "peak over quiescent tail, rising step, mismatch",
    "noise": "output noise at ss_hot (estimate)",
    "flow_hold": "sequencer hold slack, slow and fast",
}


def table(folder, *options):
    process = subprocess.run([sys.executable, os.path.join("doc", "results_table.py"), str(folder), *options],
                             cwd=ROOT, capture_output=True, text=True, timeout=60)
    lines = process.stdout.splitlines()
    cells = {}
    for line in lines[2:]:
        fields = [field.strip() for field in line.strip("|").split("|")]
        cells[fields[0]] = fields[1:]
    return process, lines, cells


def worst_of(cells, row):
    return cells[LABELS[row]][3]


@pytest.mark.parametrize("swap", [False, True])
def test_worst_corner(tmp_path, swap):
    pairs = {
        "settle_rise": (180.0, 240.0, 210.0),
        "slew_fall": (90.0, 55.0, 70.0),
        "startup": (1.2, 3.4, 2.1),
        "function": (1.999, 1.990, 2.006),
    }
    rows = {}
    for row, (typical, worse, better) in pairs.items():
        # the worse value comes first, or second
        rows[row] = [("tt", typical), ("ss_hot", better if swap else worse), ("ss_cold", worse if swap else better)]
    generate.results_case(tmp_path, rows)
    process, lines, cells = table(tmp_path)
    assert process.returncode == 0, process.stderr
    where = "ss_cold" if swap else "ss_hot"
    assert worst_of(cells, "settle_rise") == f"240 ({where})"
    assert worst_of(cells, "slew_fall") == f"55 ({where})"
    assert worst_of(cells, "startup") == f"3.4 ({where})"
    assert worst_of(cells, "function") == f"1.99 ({where})"
    assert cells[LABELS["settle_rise"]][1] == "180"


@pytest.mark.parametrize("order", [1, -1])
def test_fs_hot_column(tmp_path, order):
    found = [("tt", 180.0), ("fs_hot", 221.0), ("ss_hot", 235.0), ("fs_hot sample 1", 212.0)][::order]
    generate.results_case(tmp_path, {"settle_rise": found, "slew_rise": [("tt", 95.0), ("fs_hot", 71.0)]})
    process, lines, cells = table(tmp_path)
    assert process.returncode == 0, process.stderr
    assert lines[0].startswith("| Figure | Limit | Typical (tt) | fs_hot | Worst |")
    assert cells[LABELS["settle_rise"]][2:4] == ["212 to 221", "235 (ss_hot)"]
    assert cells["slew rate, rising"][2:4] == ["71", "71 (fs_hot)"]


@pytest.mark.parametrize("values", [(2.012, 1.995), (1.995, 2.012)])
def test_gain_worst_above_two(tmp_path, values):
    generate.results_case(tmp_path, {"function": [("tt", 2.001), ("ss_hot", values[0]), ("ff_cold", values[1])]})
    process, lines, cells = table(tmp_path)
    assert process.returncode == 0, process.stderr
    where = "ss_hot" if values[0] == 2.012 else "ff_cold"
    assert worst_of(cells, "function") == f"2.012 ({where})"


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_range_and_worst(tmp_path, order):
    settle = [("tt sample 1", 120.0), ("tt sample 2", 180.0), ("tt sample 3", 150.0),
              ("ss_hot sample 1", 260.0), ("ss_cold sample 1", 230.0)][::order]
    boost = [("tt sample 1", 6.1), ("tt sample 2", 4.9), ("tt sample 3", 5.5),
             ("ss_hot sample 1", 5.2), ("ss_cold sample 1", 4.4)][::order]
    generate.results_case(tmp_path, {"settle_fall_mismatch": settle, "tail_boost_rise_mismatch": boost})
    process, lines, cells = table(tmp_path)
    assert process.returncode == 0, process.stderr
    assert cells[LABELS["settle_fall_mismatch"]][1] == "120 to 180"
    assert worst_of(cells, "settle_fall_mismatch") == "260 (ss_hot sample 1)"
    assert cells[LABELS["tail_boost_rise_mismatch"]][1] == "4.9 to 6.1"
    assert worst_of(cells, "tail_boost_rise_mismatch") == "4.4 (ss_cold sample 1)"


def test_rows_without_values(tmp_path):
    generate.results_case(tmp_path, {"noise": [("ss_hot", 229.0)]})
    process, lines, cells = table(tmp_path)
    assert process.returncode == 0, process.stderr
    assert cells[LABELS["noise"]][1:4] == ["not run at tt", "not run at fs_hot", "229 (ss_hot)"]
    assert cells[LABELS["settle_rise"]][1:4] == ["no value", "no value", "no value"]


def test_run_name_and_status_from_report(tmp_path):
    folder = tmp_path / "baoslew"
    generate.results_case(folder, {"settle_rise": [("tt", 150.0)], "noise": [("ss_hot", 330.0)]},
                          statuses={"settle_rise": "pass", "noise": "pending"}, verdict="OPEN")
    process, lines, cells = table(folder)
    assert process.returncode == 0, process.stderr
    assert lines[0].endswith("| Run | Status |")
    assert cells[LABELS["settle_rise"]][-2:] == ["signoff run of baoslew, OPEN", "met"]
    assert cells[LABELS["noise"]][-1] == "missed, pending"
    assert cells[LABELS["slew_fall"]][-1] == "not judged"


def test_run_name_of_a_sim_run(tmp_path):
    folder = tmp_path / "baoslew.sim.step"
    generate.results_case(folder, {"settle_rise": [("tt", 150.0)]})
    process, lines, cells = table(folder / "spec" / "values.csv")
    assert process.returncode == 0, process.stderr
    assert lines[0].endswith("| Run |")
    assert cells[LABELS["settle_rise"]][-1] == "signoff sim step"
    process, lines, cells = table(folder, "--name", "CI sign-off, 0123abc")
    assert cells[LABELS["settle_rise"]][-1] == "CI sign-off, 0123abc"


def assert_failed(process):
    assert process.returncode == 2
    assert process.stdout == ""
    assert process.stderr.strip()


def test_missing_run(tmp_path):
    assert_failed(table(tmp_path)[0])


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nsettle_rise,tt,abc,ns,schematic\n",
    "row,where,value,unit,netlist\nsettle_rise,tt,nan,ns,schematic\n",
    "row,where,unit,netlist\nsettle_rise,tt,ns,schematic\n",
    "row,where,value,unit,netlist\n",
    "",
    "row,where,value,unit,netlist\ncore_slew_rise,tt,116.4,V/us,schematic\n"])
def test_garbled_values(tmp_path, text):
    os.makedirs(tmp_path / "spec")
    (tmp_path / "spec" / "values.csv").write_text(text)
    assert_failed(table(tmp_path)[0])


def test_garbled_report(tmp_path):
    generate.results_case(tmp_path, {"settle_rise": [("tt", 150.0)]}, statuses={})
    (tmp_path / "report.json").write_text("{\"name\": ")
    assert_failed(table(tmp_path)[0])


def cells_file(folder, bench, corner, extracted):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    lines = [f"* The cells of bench {bench}"]
    for cell in ("ota_core", "tgate", "bias"):
        lines.append(f"* {cell}, extracted by the project" if cell in extracted else f"* {cell}")
    (path / "cells.spice").write_text("\n".join(lines) + "\n")


def test_extracted_cells_named(tmp_path):
    generate.results_case(tmp_path, {"settle_rise": [("tt", 190.0), ("ss_hot", 260.0)]})
    cells_file(tmp_path, "step", "tt", {"ota_core"})
    cells_file(tmp_path, "step", "ss_hot", {"ota_core"})
    process, lines, cells = table(tmp_path)
    assert process.returncode == 0, process.stderr
    assert cells[LABELS["settle_rise"]][5] == "extracted ota_core, other cells schematic"


def test_schematic_run_keeps_its_label(tmp_path):
    generate.results_case(tmp_path, {"settle_rise": [("tt", 190.0)]})
    cells_file(tmp_path, "step", "tt", set())
    process, lines, cells = table(tmp_path)
    assert process.returncode == 0, process.stderr
    assert cells[LABELS["settle_rise"]][5] == "schematic"


def test_benches_on_other_netlists(tmp_path):
    generate.results_case(tmp_path, {"settle_rise": [("tt", 190.0)]})
    cells_file(tmp_path, "step", "tt", {"ota_core"})
    cells_file(tmp_path, "slew", "tt", set())
    process, lines, cells = table(tmp_path)
    assert process.returncode != 0
    assert "same extracted cells" in process.stderr


def test_benches_without_cells_left_out(tmp_path):
    # the logic and flow benches simulate no cell, and their rows name their own source
    generate.results_case(tmp_path, {"settle_rise": [("tt", 190.0)], "flow_hold": [("tt", 0.18)]})
    cells_file(tmp_path, "step", "tt", {"ota_core"})
    path = tmp_path / "spec" / "flow" / "tt"
    path.mkdir(parents=True)
    (path / "cells.spice").write_text("* The cells of bench flow\n")
    process, lines, cells = table(tmp_path)
    assert process.returncode == 0, process.stderr
    assert cells[LABELS["settle_rise"]][5] == "extracted ota_core, other cells schematic"
    assert cells[LABELS["flow_hold"]][3:6] == ["0.18 (tt)", "ns", "routed gates"]


@pytest.mark.parametrize("order", [False, True])
def test_datasheet_least_typical_greatest(tmp_path, order):
    found = [("tt", 198.7), ("ss_hot", 269.6), ("ff_cold", 149.5)]
    generate.results_case(tmp_path, {"settle_rise": found[::-1] if order else found})
    process = subprocess.run([sys.executable, os.path.join("doc", "results_table.py"), str(tmp_path),
                              "--datasheet", "--name", "CI sign-off, 0123abc"],
                             cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert process.returncode == 0, process.stderr
    lines = process.stdout.splitlines()
    assert lines[0].startswith("===") and lines[-1] == lines[0]
    row = next(line for line in lines if line.startswith(LABELS["settle_rise"]))
    assert row[len(LABELS["settle_rise"]):].split()[:3] == ["149.5", "198.7", "269.6"]
    assert row.rstrip().endswith("CI sign-off, 0123abc")
    slew = next(line for line in lines if line.startswith(LABELS["slew_fall"]))
    assert "not run" in slew
