import re
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# tie cells become plain supply connections, so the bench carries no tie resistors
TIES = {"sky130_fd_sc_hd__conb_1": {"HI": "vdd", "LO": "vss"}}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
PIN = re.compile(r"^\.(\w+)\s*\((.*)\)$", re.S)
BIT = re.compile(rf"^({IDENTIFIER})\s*(?:\[(\d+)\])?$")
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+(?:\[[^\]]*\]\s*)?({IDENTIFIER})$")
CONSTANTS = {"1'h0": "vss", "1'b0": "vss", "1'h1": "vdd", "1'b1": "vdd"}


class NetlistError(Exception):
    pass


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        if statement:
            yield statement


class Names:
    def __init__(self):
        self.origins = {"vdd": None, "vss": None}

    def __call__(self, reference):
        reference = reference.strip()
        if reference in CONSTANTS:
            return CONSTANTS[reference]
        match = BIT.match(reference)
        if not match:
            raise NetlistError(f"cannot read the net {reference!r}")
        name, index = match.groups()
        spice = re.sub(r"\W", "_", name.lstrip("\\"))
        if index is not None:
            spice += f"_{index}"
        origin = name if index is None else f"{name}[{index}]"
        if self.origins.setdefault(spice, origin) != origin:
            raise NetlistError(f"{origin} and {self.origins[spice]} both become {spice}")
        return spice


def read_verilog(text):
    node = Names()
    module = None
    ports = []
    directions = {}
    instances = []
    assigns = []
    for statement in statements(text):
        if statement.startswith("module "):
            match = re.match(rf"^module\s+({IDENTIFIER})\s*\((.*)\)$", statement)
            if not match or module:
                raise NetlistError(f"cannot read the module header {statement!r}")
            module = match.group(1)
            ports = [node(port) for port in match.group(2).split(",")]
        elif statement == "endmodule":
            if module is None:
                raise NetlistError("endmodule without a module")
            return module, ports, directions, instances, assigns
        elif module is None:
            raise NetlistError(f"statement outside a module: {statement!r}")
        elif statement.startswith("assign "):
            target, _, source = statement[len("assign "):].partition("=")
            if not source:
                raise NetlistError(f"cannot read {statement!r}")
            assigns.append((node(target), node(source)))
        elif DECLARATION.match(statement):
            kind, name = DECLARATION.match(statement).groups()
            if "[" in statement and kind != "wire":
                raise NetlistError(f"bus port {name} is not supported")
            if kind != "wire":
                directions[node(name)] = kind
        else:
            match = INSTANCE.match(statement)
            if not match:
                raise NetlistError(f"cannot read {statement!r}")
            cell, name, body = match.groups()
            pins = {}
            for connection in split_pins(body):
                pin = PIN.match(connection)
                if not pin:
                    raise NetlistError(f"cannot read the connection {connection!r} of {name}")
                net = pin.group(2).strip()
                pins[pin.group(1)] = node(net) if net else None
            instances.append((cell, node(name), pins))
    raise NetlistError("no endmodule")


def split_pins(body):
    pins, depth, start = [], 0, 0
    for position, character in enumerate(body):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        elif character == "," and depth == 0:
            pins.append(body[start:position].strip())
            start = position + 1
    if body.strip():
        pins.append(body[start:].strip())
    return pins


def read_library(text):
    cells = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        fields = lines[index].split()
        if not fields or fields[0].lower() != ".subckt":
            index += 1
            continue
        if len(fields) < 2:
            raise NetlistError(f"subckt without a name at line {index + 1}")
        start = index
        header = fields[2:]
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            header += lines[index][1:].split()
            index += 1
        while index < len(lines) and lines[index].split()[:1] != [".ends"]:
            if lines[index].split()[:1] == [".subckt"]:
                raise NetlistError(f"subckt {fields[1]} has no .ends")
            index += 1
        if index == len(lines):
            raise NetlistError(f"subckt {fields[1]} has no .ends")
        pins = [field for field in header if "=" not in field]
        cells[fields[1]] = (pins, "\n".join(lines[start:index + 1]))
        index += 1
    return cells


class Nets:
    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        fixed = [net for net in (first, second) if net in self.ports or net in ("vdd", "vss")]
        if len(fixed) == 2:
            raise NetlistError(f"{first} and {second} would be shorted")
        if second in fixed:
            first, second = second, first
        self.parent[second] = first


def convert(verilog, library):
    module, ports, directions, instances, assigns = read_verilog(verilog)
    for port in ports:
        if directions.get(port) not in ("input", "output"):
            raise NetlistError(f"port {port} has no direction")
    cells = read_library(library)

    nets = Nets(ports)
    for target, source in assigns:
        nets.join(target, source)
    gates = []
    for cell, name, pins in instances:
        if cell in TIES:
            for pin, net in pins.items():
                if pin not in TIES[cell]:
                    raise NetlistError(f"tie cell {name} has no pin {pin}")
                if net is not None:
                    nets.join(TIES[cell][pin], net)
        else:
            gates.append((cell, name, pins))

    lines = [f".subckt {module} {' '.join(ports)} vdd vss"]
    used = []
    for cell, name, pins in gates:
        if cell not in cells:
            raise NetlistError(f"no subckt for cell {cell} ({name})")
        order, _ = cells[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{name} connects {', '.join(sorted(unknown))}, which {cell} lacks")
        row = []
        for pin in order:
            if pin in SUPPLIES:
                row.append(SUPPLIES[pin])
            elif pins.get(pin):
                row.append(nets.find(pins[pin]))
            elif pin in pins:
                row.append(f"{name}_{pin}_open")
            else:
                raise NetlistError(f"pin {pin} of {name} is not connected")
        lines.append(f"X{name} {' '.join(row)} {cell}")
        if cell not in used:
            used.append(cell)
    lines.append(f".ends {module}")
    for cell in sorted(used):
        lines += ["", cells[cell][1]]
    return "\n".join(lines) + "\n", sorted(used)


def main(arguments):
    if len(arguments) != 3:
        print("usage: gates_to_spice.py NETLIST.v CELLS.spice OUT.spice", file=sys.stderr)
        return 2
    source, library, target = arguments
    try:
        with open(source) as handle:
            verilog = handle.read()
        with open(library) as handle:
            cells = handle.read()
        text, used = convert(verilog, cells)
    except (OSError, NetlistError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 2
    header = (f"* written by flow/gates_to_spice.py from {source}\n"
              f"* cell subcircuits copied from {library}\n")
    with open(target, "w") as handle:
        handle.write(header + text)
    print(f"{target}: {', '.join(used)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
