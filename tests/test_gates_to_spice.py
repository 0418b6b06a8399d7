import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "gates_small.v")
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def run(source, library, target):
    return subprocess.run([sys.executable, os.path.join(ROOT, "flow", "gates_to_spice.py"), str(source),
                           str(library), str(target)], capture_output=True, text=True, timeout=60)


def kit_block(cell):
    lines = open(KIT_CELLS).read().splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {cell} ")))
    end = lines.index(".ends", start)
    return "\n".join(lines[start:end + 1])


def test_known_netlist(tmp_path):
    target = tmp_path / "divider.spice"
    result = run(CASE, KIT_CELLS, target)
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    body = lines[lines.index(".subckt divider clk rst_n q qb vdd vss"):lines.index(".ends divider") + 1]
    # pins in the kit's order, whatever the order in the Verilog; the assigned net takes the port's name
    # and the tie cell becomes vdd
    assert body[1:-1] == [
        "X_3_ q vss vss vdd vdd _0_ sky130_fd_sc_hd__inv_1",
        "Xstate_0___DFF_PN0_ clk _0_ rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1",
        "Xready__DFF_PN0_ clk vdd rst_n vss vss vdd vdd qb sky130_fd_sc_hd__dfrtp_1",
    ]
    # exactly the cells used, copied as the kit has them
    text = target.read_text()
    assert [line.split()[1] for line in lines if line.startswith(".subckt ")] == [
        "divider", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1"]
    assert kit_block("sky130_fd_sc_hd__dfrtp_1") in text
    assert kit_block("sky130_fd_sc_hd__inv_1") in text


def test_missing_cell_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(kit_block("sky130_fd_sc_hd__inv_1") + "\n")
    target = tmp_path / "divider.spice"
    result = run(CASE, library, target)
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__dfrtp_1" in result.stderr
    assert not target.exists()


def test_garbled_line_fails(tmp_path):
    source = tmp_path / "garbled.v"
    source.write_text(open(CASE).read().replace("    .D(_0_),\n", "    .D(_0_ ),,\n"))
    result = run(source, KIT_CELLS, tmp_path / "divider.spice")
    assert result.returncode != 0
    assert "state[0]" in result.stderr or "_0_" in result.stderr


def test_unconnected_input_fails(tmp_path):
    source = tmp_path / "open.v"
    source.write_text(open(CASE).read().replace("    .D(_0_),\n", ""))
    result = run(source, KIT_CELLS, tmp_path / "divider.spice")
    assert result.returncode != 0
    assert "pin D" in result.stderr


def test_truncated_netlist_fails(tmp_path):
    source = tmp_path / "truncated.v"
    source.write_text(open(CASE).read().replace("endmodule", ""))
    result = run(source, KIT_CELLS, tmp_path / "divider.spice")
    assert result.returncode != 0
    assert "endmodule" in result.stderr


def test_missing_library_fails(tmp_path):
    result = run(CASE, tmp_path / "none.spice", tmp_path / "divider.spice")
    assert result.returncode != 0
    assert result.stderr.strip()
