import argparse
import csv
import glob
import json
import math
import os
import sys

# row, label, limit, unit, the better direction
ROWS = [
    ("settle_rise", "settling, rising 1.0 V step, 0.5 mV", "at most 400", "ns", "low"),
    ("settle_fall", "settling, falling 1.0 V step, 0.5 mV", "at most 400", "ns", "low"),
    ("settle_fine_rise", "settling, rising step, 0.25 mV (stretch)", "at most 400", "ns", "low"),
    ("settle_fine_fall", "settling, falling step, 0.25 mV (stretch)", "at most 400", "ns", "low"),
    ("slew_rise", "slew rate, rising", "at least 40", "V/us", "high"),
    ("slew_fall", "slew rate, falling", "at least 40", "V/us", "high"),
    ("overshoot_rise", "overshoot, rising step", "at most 5", "%", "low"),
    ("overshoot_fall", "overshoot, falling step", "at most 5", "%", "low"),
    ("tail_boost_rise", "peak over quiescent tail, rising step", "at least 4", "", "high"),
    ("tail_boost_fall", "peak over quiescent tail, falling step", "at least 4", "", "high"),
    ("settle_rise_high_supply", "settling, rising step, 1.89 V", "at most 400", "ns", "low"),
    ("settle_fall_high_supply", "settling, falling step, 1.89 V", "at most 400", "ns", "low"),
    ("overshoot_rise_high_supply", "overshoot, rising step, 1.89 V", "at most 5", "%", "low"),
    ("overshoot_fall_high_supply", "overshoot, falling step, 1.89 V", "at most 5", "%", "low"),
    ("tail_boost_rise_high_supply", "peak over quiescent tail, rising step, 1.89 V", "at least 4", "", "high"),
    ("tail_boost_fall_high_supply", "peak over quiescent tail, falling step, 1.89 V", "at least 4", "", "high"),
    ("iq", "quiescent supply current", "at most 280", "uA", "low"),
    ("pm_amplify", "phase margin, amplify phase", "at least 55", "deg", "high"),
    ("pm_reset", "phase margin, reset phase", "at least 55", "deg", "high"),
    ("thd", "THD of the held value, 1.2 Vpp output, 64 samples", "at most -66", "dB", "low"),
    ("thd_typical_stretch", "THD of the held value at tt (stretch)", "at most -72", "dB", "low"),
    ("noise", "output noise at ss_hot (estimate)", "at most 250", "uV", "low"),
    ("function", "gain from held samples", "1.98 to 2.02", "", "centre"),
    ("function_typical", "gain from held samples at tt", "1.98 to 2.02", "", "centre"),
    ("startup", "start-up, en to first good sample", "at most 10", "us", "low"),
    ("offset", "untrimmed offset at midscale, mean and 3 sigma", "reported", "mV", "low"),
    ("model_settle", "model against transistors, settling", "at most 15", "%", "low"),
    ("model_settle_corners", "model against transistors, every corner (stretch)", "at most 15", "%", "low"),
    ("model_step_rise", "model's own settling, rising 1.0 V step", "at most 400", "ns", "low"),
    ("model_step_fall", "model's own settling, falling 1.0 V step", "at most 400", "ns", "low"),
    ("logic_bench", "sequencer bench around the model, failures", "0", "", "low"),
    ("logic_reset", "sequencer reset test, unknown outputs", "0", "", "low"),
    ("flow_setup", "sequencer setup slack, slow and fast", "at least 0", "ns", "high"),
    ("flow_hold", "sequencer hold slack, slow and fast", "at least 0", "ns", "high"),
    ("flow_route", "sequencer violations after routing", "0", "", "low"),
    ("flow_drv", "sequencer slew, capacitance and fanout violations", "0", "", "low"),
    ("settle_rise_mismatch", "settling, rising step, mismatch", "at most 400", "ns", "low"),
    ("settle_fall_mismatch", "settling, falling step, mismatch", "at most 400", "ns", "low"),
    ("tail_boost_rise_mismatch", "peak over quiescent tail, rising step, mismatch", "at least 4", "", "high"),
    ("tail_boost_fall_mismatch", "peak over quiescent tail, falling step, mismatch", "at least 4", "", "high"),
    ("settle_rise_3sigma", "settling, rising step, mean plus 3 sigma", "at most 400", "ns", "low"),
    ("settle_fall_3sigma", "settling, falling step, mean plus 3 sigma", "at most 400", "ns", "low"),
    ("tail_boost_rise_3sigma", "peak over quiescent tail, rising step, mean less 3 sigma", "at least 4", "", "high"),
    ("tail_boost_fall_3sigma", "peak over quiescent tail, falling step, mean less 3 sigma", "at least 4", "", "high"),
    ("overshoot_fall_high_supply_mismatch", "overshoot, falling step, 1.89 V, mismatch", "at most 5", "%", "low"),
    ("iq_mismatch", "quiescent supply current, mismatch", "at most 280", "uA", "low"),
]
GAIN_CENTRE = 2.0
# rows whose bench is not a transistor simulation name their source here
SOURCES = {
    "model_settle": "model against extracted ota_core, other cells schematic",
    "logic_bench": "RTL and model in Icarus",
    "logic_reset": "RTL and routed gates in Icarus",
    "flow_setup": "routed gates",
    "flow_hold": "routed gates",
    "flow_route": "routed gates",
    "flow_drv": "routed gates",
    "model_settle_corners": "model against extracted ota_core, other cells schematic",
    "model_step_rise": "model fitted to extracted ota_core, other cells schematic",
    "model_step_fall": "model fitted to extracted ota_core, other cells schematic",
}
FIELDS = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


def read_values(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [field for field in FIELDS if field not in (reader.fieldnames or [])]
            if missing:
                raise TableError(f"{path}: no column {', '.join(missing)}")
            values = {}
            for number, line in enumerate(reader, 2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{number}: value {line['value']!r} is not a number")
                if not math.isfinite(value):
                    raise TableError(f"{path}:{number}: value {line['value']!r} is not finite")
                if not line["row"] or not line["where"]:
                    raise TableError(f"{path}:{number}: empty row or where")
                values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}")
    if not values:
        raise TableError(f"{path}: no values")
    return values


def read_report(folder):
    # a whole run leaves report.json beside spec/, a signoff sim run only spec/
    path = os.path.join(folder, "report.json")
    if not os.path.exists(path):
        return None
    try:
        with open(path) as handle:
            content = json.load(handle)
        items = content["checks"]["spec"]["items"] if "spec" in content["checks"] else []
        return {"name": content["name"], "verdict": content["verdict"],
                "status": {item["name"]: (item["status"], "pending" in item) for item in items}}
    except (OSError, ValueError, KeyError, TypeError):
        raise TableError(f"{path}: not a signoff report")


def drawn_cells(folder):
    # signoff marks each cell that a bench simulated from its layout in the run's cells.spice
    # benches that simulate no cell (RTL, the flow) list none and are left out
    found = set()
    for path in sorted(glob.glob(os.path.join(folder, "spec", "*", "*", "cells.spice"))):
        with open(path) as handle:
            marks = [line[2:].strip() for line in handle
                     if line.startswith("* ") and not line.startswith("* The cells of bench")]
        if not marks:
            continue
        found.add(frozenset(mark.split(",")[0] for mark in marks if ", extracted by " in mark))
    if len(found) > 1:
        raise TableError(f"{folder}: the benches of the run did not simulate the same extracted cells")
    return sorted(found.pop()) if found else []


def netlist_label(netlist, drawn):
    if netlist == "schematic" and drawn:
        return f"extracted {', '.join(drawn)}, other cells schematic"
    return netlist


def run_name(folder, report):
    if report is not None:
        return f"signoff run of {report['name']}, {report['verdict']}"
    base = os.path.basename(os.path.normpath(folder))
    if ".sim." in base:
        return f"signoff sim {base.split('.sim.', 1)[1]}"
    return base


def status(report, row):
    if report is None:
        return None
    if row not in report["status"]:
        return "not judged"
    passed, pending = report["status"][row]
    if passed == "pass":
        return "met"
    return "missed, pending" if pending else "missed"


def worst(found, better):
    if better == "low":
        return max(found, key=lambda item: item[1])
    if better == "high":
        return min(found, key=lambda item: item[1])
    return max(found, key=lambda item: abs(item[1] - GAIN_CENTRE))


def corner(where):
    return where.split()[0].rstrip(",")


def at_corner(found, name):
    values = [value for where, value, _ in found if corner(where) == name]
    if not values:
        return f"not run at {name}"
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def table(values, run, report=None, drawn=()):
    header = "| Figure | Limit | Typical (tt) | fs_hot | Worst | Unit | Netlist | Run |"
    if report is not None:
        header += " Status |"
    lines = [header, "|---" * header.count(" |") + "|"]
    for row, label, limit, unit, better in ROWS:
        found = values.get(row)
        if not found:
            line = f"| {label} | {limit} | no value | no value | no value | {unit} | | {run} |"
        else:
            where, value, netlist = worst(found, better)
            source = SOURCES.get(row) or netlist_label(netlist, drawn)
            line = (f"| {label} | {limit} | {at_corner(found, 'tt')} | {at_corner(found, 'fs_hot')} | "
                    f"{value:.4g} ({where}) | {unit} | {source} | {run} |")
        if report is not None:
            line += f" {status(report, row)} |"
        lines.append(line)
    return "\n".join(lines)


def characteristics(values, run, drawn=()):
    # the datasheet's table: least, typical and greatest value over the corners and samples, in
    # reStructuredText
    rows = [("Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run")]
    for row, label, limit, unit, better in ROWS:
        found = values.get(row)
        if not found:
            rows.append((label, "", "", "", unit, limit, "not run", run))
            continue
        numbers = [value for _, value, _ in found]
        typical = [value for where, value, _ in found if corner(where) == "tt"]
        shown = f"{typical[0]:.4g}" if len(typical) == 1 else "" if not typical else \
            f"{min(typical):.4g} to {max(typical):.4g}"
        source = SOURCES.get(row) or netlist_label(found[0][2], drawn)
        rows.append((label, f"{min(numbers):.4g}", shown, f"{max(numbers):.4g}", unit, limit, source, run))
    widths = [max(len(line[k]) for line in rows) for k in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    for line in rows[1:]:
        # an empty first cell would continue the row above in a simple table
        text.append("  ".join(cell.ljust(width) if cell else "..".ljust(width) if k == 0 else " " * width
                              for k, (cell, width) in enumerate(zip(line, widths))).rstrip())
    text.append(rule)
    return "\n".join(text)


def main(arguments):
    parser = argparse.ArgumentParser(description="results table of a signoff run, in Markdown")
    parser.add_argument("run", help="run folder (build/signoff/baoslew) or its spec/values.csv")
    parser.add_argument("--name", help="name of the run in the table, by default taken from the run folder")
    parser.add_argument("--datasheet", action="store_true",
                        help="least, typical and greatest value of each row, in reStructuredText")
    options = parser.parse_args(arguments)
    try:
        if options.run.endswith(".csv"):
            path = options.run
            folder = os.path.dirname(os.path.dirname(os.path.abspath(path)))
        else:
            path = os.path.join(options.run, "spec", "values.csv")
            folder = options.run
        values = read_values(path)
        if not any(row in values for row, *_ in ROWS):
            raise TableError(f"{path}: no row of the stage's table")
        report = read_report(folder)
        drawn = drawn_cells(folder)
        name = options.name or run_name(folder, report)
    except TableError as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 2
    print(characteristics(values, name, drawn) if options.datasheet else table(values, name, report, drawn))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
