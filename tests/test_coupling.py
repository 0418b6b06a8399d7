import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "coupling.spice")
BEGIN = ".. coupling table, typed out by layout/coupling.py (make coupling)"
MARKED = f"Text.\n\n{BEGIN}\n\nold table\n\n.. end of coupling table\n\nMore text.\n"


def run(*arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "layout", "coupling.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def cells(text):
    rows = {}
    for line in text.splitlines()[3:-1]:
        fields = line.split()
        rows[fields[0]] = fields[1:]
    return rows


def assert_failed(result):
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("coupling.py: ")


def test_pairs_summed_in_both_orders():
    result = run(CASE, "inp", "inn", "o1", "d2")
    assert result.returncode == 0, result.stderr
    rows = cells(result.stdout)
    assert rows["inp"] == ["2.00", "3.00", "0.00", "9.0"]
    assert rows["inn"] == ["2.00", "1.20", "0.00", "6.2"]
    assert rows["o1"] == ["3.00", "1.20", "0.00", "4.2"]
    assert rows["d2"] == ["0.00", "0.00", "0.00", "0.0"]


def test_table_replaced_between_markers(tmp_path):
    doc = tmp_path / "note.rst"
    doc.write_text(MARKED)
    assert run(CASE, "inp", "inn", "--update", doc).returncode == 0
    text = doc.read_text()
    assert "old table" not in text
    assert text.startswith(f"Text.\n\n{BEGIN}\n\n======")
    assert text.endswith("======\n\n.. end of coupling table\n\nMore text.\n")
    assert "inp     2.00" not in text and "inn     2.00" in text


def test_missing_netlist(tmp_path):
    assert_failed(run(tmp_path / "none.spice"))


def test_garbled_capacitor(tmp_path):
    for line in ["C9 inp inn 1.5x", "C9 inp inn", "C9 inp inn 1f 2f"]:
        source = tmp_path / "garbled.spice"
        source.write_text(open(CASE).read() + line + "\n")
        assert_failed(run(source, "inp", "inn"))


def test_no_capacitors(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell a b\n.ends cell\n")
    assert_failed(run(source, "a", "b"))


def test_unknown_or_ambiguous_net(tmp_path):
    assert_failed(run(CASE, "inp", "rb"))
    source = tmp_path / "twice.spice"
    source.write_text(open(CASE).read() + "C9 xabias_o1 vss 1f\n")
    assert_failed(run(source, "inp", "o1"))


def test_markers_missing(tmp_path):
    doc = tmp_path / "note.rst"
    doc.write_text("Text without a table.\n")
    assert_failed(run(CASE, "inp", "inn", "--update", doc))
    assert doc.read_text() == "Text without a table.\n"
