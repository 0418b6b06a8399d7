"""Types out the coupling table of the layout note from the extraction of ota_core."""
import argparse
import re
import sys
from collections import defaultdict

NETS = ["inp", "inn", "o1", "d2", "ra", "rb", "tail", "rtail", "out", "cz"]
BEGIN = ".. coupling table, typed out by layout/coupling.py (make coupling)"
END = ".. end of coupling table"
SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "a": 1e-3, "m": 1e12}
VALUE = re.compile(r"^([0-9.]+(?:e[+-]?[0-9]+)?)(f|p|n|u|a|m)?$", re.I)


class CouplingError(Exception):
    pass


def femtofarads(text):
    match = VALUE.match(text)
    if not match:
        raise CouplingError(f"unparsed capacitance {text!r}")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def read(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise CouplingError(f"cannot read {path}: {error.strerror}")
    pairs = defaultdict(float)
    nets = set()
    count = 0
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            raise CouplingError(f"{path}:{number}: continuation lines are not read")
        if not line.startswith(("C", "c")):
            continue
        # Magic marks a capacitor to a floating net with a trailing comment
        fields = line.split(" $")[0].split()
        if len(fields) != 4:
            raise CouplingError(f"{path}:{number}: unparsed capacitor {line!r}")
        _, first, second, value = fields
        capacitance = femtofarads(value)
        nets.update((first, second))
        if first != second:
            pairs[frozenset((first, second))] += capacitance
        count += 1
    if not count:
        raise CouplingError(f"{path}: no wiring capacitors")
    return nets, pairs


def resolve(name, nets):
    if name in nets:
        return name
    found = [net for net in nets if net.endswith("_" + name)]
    if len(found) != 1:
        raise CouplingError(f"net {name}: {'no net' if not found else 'several nets: ' + ', '.join(sorted(found))}")
    return found[0]


def table(nets, pairs, names):
    full = [resolve(name, nets) for name in names]
    width = max(6, max(len(name) for name in names))
    header = ["fF"] + names + ["all"]
    rows = []
    for name, net in zip(names, full):
        row = [name]
        for other in full:
            row.append("" if other == net else f"{pairs.get(frozenset((net, other)), 0.0):.2f}")
        total = sum(value for pair, value in pairs.items() if net in pair)
        row.append(f"{total:.1f}")
        rows.append(row)
    rule = "  ".join("=" * width for _ in header)
    line = lambda cells: "  ".join(cell.ljust(width) for cell in cells).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def update(path, text):
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise CouplingError(f"cannot read {path}: {error.strerror}")
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise CouplingError(f"{path}: needs one '{BEGIN}' line and one '{END}' line")
    start, stop = lines.index(BEGIN), lines.index(END)
    if stop < start:
        raise CouplingError(f"{path}: '{END}' comes before '{BEGIN}'")
    lines[start + 1:stop] = ["", text, ""]
    open(path, "w").write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*", default=NETS)
    parser.add_argument("--update")
    arguments = parser.parse_args()
    try:
        nets, pairs = read(arguments.netlist)
        text = table(nets, pairs, arguments.nets)
        if arguments.update:
            update(arguments.update, text)
        else:
            print(text)
    except CouplingError as error:
        print(f"coupling.py: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
