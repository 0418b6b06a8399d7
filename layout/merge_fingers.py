"""Types out the simulated netlist of ota_core from Magic's flat extraction.

Magic extracts every finger as a device of its own, about 400 in all, which makes each bench
three to four times slower than the schematic. Fingers of one model, width and length whose gate
and bulk are on the same nets and whose source and drain join the same two nets are merged into
one finger with m and mult set to their count. m makes the copies in ngspice, and mult scales the
PDK's mismatch to the fingers' whole area, so the merged device has the nominal current of the
fingers apart and the spread of their sum. A device of w36 with nf 9 would not do: the PDK's
corner shift of the threshold reads w as a finger's width. The junction areas and perimeters on
each of the two nets are summed and shared out over the copies, so every junction is kept.
Capacitors, resistors and MIM devices are copied as they are.
"""
import re
import sys

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


class NetlistError(Exception):
    pass


def parameters(fields):
    values = {}
    for field in fields:
        if "=" not in field:
            raise NetlistError(f"unparsed parameter {field!r}")
        key, value = field.split("=", 1)
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"parameter {field!r} is not a number")
    return values


def merge(lines, name):
    header, devices, rest = None, {}, []
    order = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith(".subckt"):
            if header is not None:
                raise NetlistError(f"line {number}: a second subcircuit")
            fields = text.split()
            header = f".subckt {name} " + " ".join(fields[2:])
            continue
        if text.startswith(".ends"):
            continue
        if header is None:
            raise NetlistError(f"line {number}: {text[:40]!r} outside the subcircuit")
        fields = text.split()
        if text[0] in "Xx" and len(fields) >= 6 and MOS.match(fields[5]):
            drain, gate, source, bulk, model = fields[1:6]
            values = parameters(fields[6:])
            for key in ("w", "l", "ad", "as", "pd", "ps"):
                if key not in values:
                    raise NetlistError(f"line {number}: no {key} on {fields[0]}")
            first, second = sorted((drain, source))
            if values.get("nf", 1) != 1 or values.get("m", 1) != 1:
                raise NetlistError(f"line {number}: {fields[0]} is not a single finger")
            key = (model, values["w"], values["l"], gate, bulk, first, second)
            if key not in devices:
                devices[key] = {"nf": 0, "area": {}, "perimeter": {}}
                order.append(key)
            entry = devices[key]
            entry["nf"] += 1
            for net, area, perimeter in ((drain, values["ad"], values["pd"]),
                                         (source, values["as"], values["ps"])):
                entry["area"][net] = entry["area"].get(net, 0.0) + area
                entry["perimeter"][net] = entry["perimeter"].get(net, 0.0) + perimeter
        elif text[0] in "XxCcRr":
            rest.append(text)
        else:
            raise NetlistError(f"line {number}: unexpected {text[:40]!r}")
    if header is None:
        raise NetlistError("no subcircuit")
    if not devices:
        raise NetlistError("no transistor")

    out = [f"* {name}: Magic's flat extraction, parallel fingers merged by layout/merge_fingers.py", header]
    for index, key in enumerate(order):
        model, width, length, gate, bulk, first, second = key
        entry = devices[key]
        count = entry["nf"]
        if first == second:
            # a dummy with drain and source on one net: both sides carry half of its junctions
            area_d = area_s = entry["area"][first] / (2 * count)
            perimeter_d = perimeter_s = entry["perimeter"][first] / (2 * count)
        else:
            area_d, area_s = entry["area"][first] / count, entry["area"][second] / count
            perimeter_d, perimeter_s = entry["perimeter"][first] / count, entry["perimeter"][second] / count
        out.append(f"XM{index} {first} {gate} {second} {bulk} {model} w={width:.6g} l={length:.6g} "
                   f"ad={area_d:.6g} as={area_s:.6g} pd={perimeter_d:.6g} ps={perimeter_s:.6g} "
                   f"mult={count} m={count}")
    out.extend(rest)
    out.append(f".ends {name}")
    return out, sum(entry["nf"] for entry in devices.values()), len(order)


def main(arguments):
    if len(arguments) != 3:
        print("usage: merge_fingers.py FLAT.spice OUT.spice CELL", file=sys.stderr)
        return 2
    source, target, name = arguments
    try:
        with open(source) as handle:
            lines = handle.readlines()
        out, fingers, merged = merge(lines, name)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers.py: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"merge_fingers.py: {fingers} fingers into {merged} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
