import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "flat_fingers.spice")


def run(source, target):
    return subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), str(source),
                           str(target), "ota_core"], capture_output=True, text=True, timeout=60)


def devices(path):
    found = {}
    for line in open(path):
        if line.startswith("XM"):
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            found[tuple(fields[1:6]) + (values["w"],)] = {key: float(value) for key, value in values.items()}
    return found


def test_fingers_merged_with_their_junctions(tmp_path):
    target = tmp_path / "out.spice"
    result = run(CASE, target)
    assert result.returncode == 0, result.stderr
    found = devices(target)
    # both orientations of the 4 um finger are one device of three copies
    merged = found[("a", "g", "b", "vdd", "sky130_fd_pr__pfet_01v8", "4")]
    assert merged["m"] == 3 and merged["mult"] == 3
    assert 3 * merged["ad"] == pytest.approx(0.58 + 0.58 + 0.58)
    assert 3 * merged["as"] == pytest.approx(1.16 + 0.58 + 0.58)
    assert 3 * merged["ps"] == pytest.approx(8.58 + 4.29 + 4.29)
    # a finger of another width stays apart
    assert found[("a", "g", "b", "vdd", "sky130_fd_pr__pfet_01v8", "5")]["m"] == 1
    # a dummy keeps all of its junction area, half on each side
    dummy = found[("vdd", "vdd", "vdd", "vdd", "sky130_fd_pr__pfet_01v8", "4")]
    assert 2 * dummy["ad"] == pytest.approx(0.58 + 2.32)
    text = target.read_text()
    assert text.splitlines()[1] == ".subckt ota_core a b g vdd vss"
    assert "X5 a b vss sky130_fd_pr__res_high_po_0p69 l=1.5" in text
    assert len(re.findall(r"^C\d", text, re.M)) == 2
    assert text.rstrip().endswith(".ends ota_core")


def test_capacitor_order_does_not_matter(tmp_path):
    # Magic lists the same wiring capacitors in another order, and a pair's nets swapped
    lines = open(CASE).read().splitlines()
    moved = [line for line in lines if not line.startswith("C")]
    moved[-1:-1] = ["C7 vss g 0.25f", "C3 a b 1.5f"]
    (tmp_path / "moved.spice").write_text("\n".join(moved) + "\n")
    assert run(CASE, tmp_path / "first.spice").returncode == 0
    assert run(tmp_path / "moved.spice", tmp_path / "second.spice").returncode == 0
    assert (tmp_path / "first.spice").read_text() == (tmp_path / "second.spice").read_text()
    assert "C1 g vss 0.25f" in (tmp_path / "first.spice").read_text()


@pytest.mark.parametrize("text", [
    ".subckt cell a b\nX0 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.58 w=4 l=1\n.ends\n",
    ".subckt cell a b\nX0 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=x ps=4.29 w=4 l=1\n.ends\n",
    ".subckt cell a b\nX0 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1 nf=2\n.ends\n",
    ".subckt cell a b\nC0 a b 1f\n.ends\n",
    ".subckt cell a b\nX0 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1\nC0 a b 1f m=2\n.ends\n",
    "X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1\n",
    ".subckt cell a b\nV0 a b 1\n.ends\n"])
def test_garbled_netlist(tmp_path, text):
    source = tmp_path / "flat.spice"
    source.write_text(text)
    result = run(source, tmp_path / "out.spice")
    assert result.returncode != 0
    assert "merge_fingers.py" in result.stderr


def test_schematic_devices_on_one_pair_of_nets(tmp_path):
    # XM1 and XM2 of the schematic join the same nets, so a merged device could take either name
    target = tmp_path / "out.spice"
    schematic = os.path.join(ROOT, "tests", "cases", "schematic_cell.spice")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), CASE,
                             str(target), "cell", schematic], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "share their nets" in result.stderr


def test_names_from_the_schematic(tmp_path):
    source = tmp_path / "flat.spice"
    source.write_text(".subckt cell a b g vdd vss\n"
                      "X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1\n"
                      "X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1\n"
                      "X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1\n"
                      "X3 b a vss sky130_fd_pr__res_high_po_0p69 l=1.5\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(open(os.path.join(ROOT, "tests", "cases", "schematic_cell.spice")).read()
                         .replace("XM2 b g a vdd sky130_fd_pr__pfet_01v8 L=1 W=5 nf=1 mult=1 m=1\n", ""))
    target = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), str(source),
                             str(target), "cell", str(schematic)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    names = [line.split()[0] for line in target.read_text().splitlines() if line.startswith("X")]
    assert names == ["Xinner_m1", "Xdummy0", "Xinner_r1"]


MIM_FLAT = os.path.join(ROOT, "tests", "cases", "mim_flat.spice")
MIM_UNITS = os.path.join(ROOT, "tests", "cases", "mim_units.spice")


def run_units(source, target, units):
    return subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), str(source),
                           str(target), "cell", "--mim-units", str(units)], capture_output=True, text=True,
                          timeout=60)


def capacitors(path):
    found = {}
    for line in open(path):
        if line.startswith("C"):
            _, first, second, value = line.split()
            assert value.endswith("f")
            found[(first, second)] = float(value[:-1])
    return found


def test_mim_plate_overlap_removed(tmp_path):
    target = tmp_path / "out.spice"
    result = run_units(MIM_FLAT, target, MIM_UNITS)
    assert result.returncode == 0, result.stderr
    found = capacitors(target)
    # 20.5 + 2 fF between the plates of two 10 um units, less 9.5 fF for each
    assert found[("a", "b")] == pytest.approx(3.5)
    assert found[("c", "vss")] == pytest.approx(2.0)
    assert found[("a", "c")] == pytest.approx(0.5)
    assert len(found) == 3
    text = target.read_text()
    assert "* a b: 22.5 fF as extracted, less 19 fF counted over the plates of 2 MIM units" in text
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 3


def test_mim_without_unit_figure(tmp_path):
    units = tmp_path / "units.spice"
    units.write_text("".join(open(MIM_UNITS).readlines()[:8]))
    result = run_units(MIM_FLAT, tmp_path / "out.spice", units)
    assert result.returncode == 1
    assert "no lone-unit figure for the MIM unit 5 x 5" in result.stderr
    result = run(MIM_FLAT, tmp_path / "out.spice")
    assert result.returncode == 1
    assert "no lone-unit figure" in result.stderr


def test_mim_overlap_larger_than_extracted(tmp_path):
    source = tmp_path / "flat.spice"
    source.write_text(open(MIM_FLAT).read().replace("C0 a b 20.5f", "C0 a b 15.5f"))
    result = run_units(source, tmp_path / "out.spice", MIM_UNITS)
    assert result.returncode == 1
    assert "less than the 19 fF of 2 lone units" in result.stderr


def test_mim_plates_without_capacitor(tmp_path):
    source = tmp_path / "flat.spice"
    source.write_text(open(MIM_FLAT).read().replace("C2 c vss 4.25f $ **FLOATING\n", ""))
    result = run_units(source, tmp_path / "out.spice", MIM_UNITS)
    assert result.returncode == 1
    assert "no wiring capacitor between the MIM plates c and vss" in result.stderr


def test_mim_unit_without_plate_capacitor(tmp_path):
    units = tmp_path / "units.spice"
    units.write_text(open(MIM_UNITS).read().replace("C0 c1_40_40# m3_0_0# 2.25f\n", ""))
    result = run_units(MIM_FLAT, tmp_path / "out.spice", units)
    assert result.returncode == 1
    assert "no capacitor between the plates of 5 x 5" in result.stderr
