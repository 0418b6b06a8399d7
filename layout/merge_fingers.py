"""Types out the simulated netlist of ota_core from Magic's flat extraction.

Magic extracts every finger as a device of its own, about 400 in all, which makes each bench
three to four times slower than the schematic. Fingers of one model, width and length whose gate
and bulk are on the same nets and whose source and drain join the same two nets are merged into
one finger with m and mult set to their count. m makes the copies in ngspice, and mult scales the
PDK's mismatch to the fingers' whole area, so the merged device has the nominal current of the
fingers apart and the spread of their sum. A device of w36 with nf 9 would not do, because the
PDK's corner shift of the threshold reads w as the instance's width, not the finger's. The
junction areas and perimeters on each of the two nets are summed and shared out over the copies,
so every junction is kept. Resistors and MIM devices are copied as they are, and the wiring
capacitors in an order of their own, sorted by their nets, so that the netlist is the same on
every build.

Given the schematic's netlist, each merged device and resistor takes the name of the schematic
device on the same nets (XM6 of xota becomes Xota_m6), so that the noise bench lists devices by
their schematic names. Dummies are Xdummy0, Xdummy1 and so on.

Magic counts the met4 plate of each MIM unit over its met3 plate as wiring capacitance between
the two plates, although the kit's model of the unit already holds it. Given the extraction of a
lone unit of each size (layout/extract.tcl writes them), the plate-to-plate capacitance of that
lone unit is taken off the wiring capacitor between the plates once for every unit, so that only
the wiring around the units is left.
"""
import argparse
import re
import sys

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
RESISTORS = ("sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__res_high_po_0p69")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_m[34]_[12]$")
SCALE = {"": 1e15, "a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}
VALUE = re.compile(r"^([0-9.]+(?:e[+-]?[0-9]+)?)([afpnum]?)$", re.I)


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


def femtofarads(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"unparsed capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def mim_size(fields):
    values = parameters(fields[4:])
    if "w" not in values or "l" not in values:
        raise NetlistError(f"no w or l on the MIM unit {fields[0]}")
    return fields[3], values["w"], values["l"]


def mim_units(lines):
    # plate-to-plate capacitance of each lone unit, by model, w and l
    units, unit, pairs = {}, None, {}

    def close(number):
        if unit is None:
            raise NetlistError(f"MIM units, line {number}: no MIM device in the subcircuit")
        top, bottom, size = unit
        plates = pairs.get(frozenset((top, bottom)))
        if plates is None:
            raise NetlistError(f"MIM units, line {number}: no capacitor between the plates of {size[1]:g} x {size[2]:g}")
        units[size] = plates

    inside = False
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        fields = text.split("$")[0].split()
        if fields[0].lower() == ".subckt":
            inside, unit, pairs = True, None, {}
        elif fields[0].lower() == ".ends":
            close(number)
            inside = False
        elif not inside:
            raise NetlistError(f"MIM units, line {number}: {text[:40]!r} outside a subcircuit")
        elif text[0] in "Xx" and len(fields) >= 4 and MIM.match(fields[3]):
            if unit is not None:
                raise NetlistError(f"MIM units, line {number}: a second MIM device in the subcircuit")
            unit = (fields[1], fields[2], mim_size(fields))
        elif text[0] in "Cc" and len(fields) == 4:
            pair = frozenset(fields[1:3])
            pairs[pair] = pairs.get(pair, 0.0) + femtofarads(fields[3])
        else:
            raise NetlistError(f"MIM units, line {number}: unexpected {text[:40]!r}")
    if inside:
        raise NetlistError("MIM units: the last subcircuit has no .ends")
    if not units:
        raise NetlistError("MIM units: no unit")
    return units


def remove_plates(capacitors, mims, units):
    # takes each lone unit's plate capacitance off the wiring capacitor between its plates
    removed = {}
    for top, bottom, size in mims:
        if size not in units:
            raise NetlistError(f"no lone-unit figure for the MIM unit {size[1]:g} x {size[2]:g}")
        pair = tuple(sorted((top, bottom)))
        count, total = removed.get(pair, (0, 0.0))
        removed[pair] = (count + 1, total + units[size])
    kept, merged = [], {}
    for first, second, value in capacitors:
        if (first, second) in removed:
            merged[(first, second)] = merged.get((first, second), 0.0) + femtofarads(value)
        else:
            kept.append((first, second, value))
    notes = []
    for pair, (count, total) in sorted(removed.items()):
        if pair not in merged:
            raise NetlistError(f"no wiring capacitor between the MIM plates {pair[0]} and {pair[1]}")
        left = merged[pair] - total
        if left < 0:
            raise NetlistError(f"{pair[0]} {pair[1]}: {merged[pair]:.6g} fF between the plates, less than "
                               f"the {total:.6g} fF of {count} lone units")
        kept.append((*pair, f"{left:.6g}f"))
        units_text = "one MIM unit" if count == 1 else f"{count} MIM units"
        notes.append(f"* {pair[0]} {pair[1]}: {merged[pair]:.6g} fF as extracted, less {total:.6g} fF "
                     f"counted over the plates of {units_text}")
    return kept, notes


def logical_lines(lines):
    joined = []
    for line in lines:
        text = line.strip()
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            joined.append(text)
    return joined


def schematic_names(lines, top):
    # flattens the schematic one level below top: (model, l, gate, bulk, drain-source pair) to a name
    subckts, current = {}, None
    for text in logical_lines(lines):
        # quoted expressions (the junction estimates) hold spaces, and no name is needed from them
        fields = re.sub(r"'[^']*'", "0", text).split()
        if fields[0].lower() == ".subckt":
            current = fields[1]
            subckts[current] = {"ports": fields[2:], "lines": []}
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            subckts[current]["lines"].append(fields)
    if top not in subckts:
        raise NetlistError(f"schematic: no subcircuit {top}")
    names = {}

    def visit(cell, prefix, nets, label):
        for fields in subckts[cell]["lines"]:
            if fields[0][0] not in "Xx":
                continue
            nodes = [field for field in fields[1:] if "=" not in field]
            model = nodes[-1]
            local = [nets.get(node, f"{prefix}{node}" if prefix else node) for node in nodes[:-1]]
            instance = fields[0].lower()
            if model in subckts:
                inner = dict(zip(subckts[model]["ports"], local))
                visit(model, f"{prefix}{instance}_", inner, f"{label}{instance[1:]}_")
            elif MOS.match(model):
                values = {key.lower(): value for key, value in
                          (field.split("=", 1) for field in fields if "=" in field)}
                drain, gate, source, bulk = local
                first, second = sorted((drain, source))
                key = (model, float(values["l"]), gate, bulk, first, second)
                if key in names:
                    raise NetlistError(f"schematic: {instance} and {names[key]} share their nets")
                names[key] = f"X{label}{instance[1:]}"
            elif model.startswith("sky130_fd_pr__res_"):
                names[(model, frozenset(local[:2]))] = f"X{label}{instance[1:]}"

    visit(top, "", {port: port for port in subckts[top]["ports"]}, "")
    return names


def merge(lines, name, names=None, units=None):
    header, devices, rest, capacitors, mims = None, {}, [], [], []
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
        elif text[0] in "Xx" and names is not None and len(fields) >= 5 and fields[4] in RESISTORS:
            label = names.get((fields[4], frozenset(fields[1:3])))
            if label is None:
                raise NetlistError(f"line {number}: no schematic resistor between {fields[1]} and {fields[2]}")
            rest.append(" ".join([label] + fields[1:]))
        elif text[0] in "Xx" and len(fields) >= 4 and MIM.match(fields[3]):
            mims.append((fields[1], fields[2], mim_size(fields)))
            rest.append(text)
        elif text[0] in "Cc" and len(text.split("$")[0].split()) == 4:
            # Magic marks the capacitors to the substrate with an inline comment, "$ **FLOATING"
            capacitors.append((*sorted(fields[1:3]), fields[3]))
        elif text[0] in "XxRr":
            rest.append(text)
        else:
            raise NetlistError(f"line {number}: unexpected {text[:40]!r}")
    if header is None:
        raise NetlistError("no subcircuit")
    if not devices:
        raise NetlistError("no transistor")

    notes = []
    if mims:
        capacitors, notes = remove_plates(capacitors, mims, units or {})

    out = [f"* {name}: Magic's flat extraction, parallel fingers merged by layout/merge_fingers.py", *notes, header]
    dummies = 0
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
        if names is None:
            label = f"XM{index}"
        elif first == second == gate:
            label = f"Xdummy{dummies}"
            dummies += 1
        else:
            label = names.get((model, length, gate, bulk, first, second))
            if label is None:
                raise NetlistError(f"no schematic device on the nets of {model} {first} {gate} {second}")
        out.append(f"{label} {first} {gate} {second} {bulk} {model} w={width:.6g} l={length:.6g} "
                   f"ad={area_d:.6g} as={area_s:.6g} pd={perimeter_d:.6g} ps={perimeter_s:.6g} "
                   f"mult={count} m={count}")
    out.extend(rest)
    # Magic writes the wiring capacitors in an order that changes from run to run, which moves the
    # simulated figures in their last digits, so they are sorted by their nets and renumbered
    out.extend(f"C{index} {first} {second} {value}"
               for index, (first, second, value) in enumerate(sorted(capacitors)))
    out.append(f".ends {name}")
    return out, sum(entry["nf"] for entry in devices.values()), len(order)


def main(arguments):
    parser = argparse.ArgumentParser(prog="merge_fingers.py")
    parser.add_argument("flat")
    parser.add_argument("target")
    parser.add_argument("cell")
    parser.add_argument("schematic", nargs="?")
    parser.add_argument("--mim-units", help="Magic's extraction of a lone MIM unit of each size")
    options = parser.parse_args(arguments)
    source, target, name = options.flat, options.target, options.cell
    try:
        names = units = None
        if options.schematic:
            with open(options.schematic) as handle:
                names = schematic_names(handle.readlines(), name)
        if options.mim_units:
            with open(options.mim_units) as handle:
                units = mim_units(handle.readlines())
        with open(source) as handle:
            lines = handle.readlines()
        out, fingers, merged = merge(lines, name, names, units)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers.py: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"merge_fingers.py: {fingers} fingers into {merged} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
