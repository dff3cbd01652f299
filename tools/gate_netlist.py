"""Routed gate-level Verilog as a SPICE subcircuit on the kit's standard-cell netlists."""

import re
import sys

# the kit's cells take VPWR and VPB from the supply, VGND and VNB from ground
SUPPLY_PINS = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSSD", "VNB": "VSSD"}

# the kit's output pin names; a missing connection on any other pin is an open input
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = re.compile(rf"^({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")
DECLARATION = re.compile(r"^(input|output|inout|wire)\b\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", re.S)
MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*\((.*)\)$", re.S)


class NetlistError(Exception):
    pass


def read_cells(path):
    """Pin order of every .subckt in a SPICE library."""
    cells = {}
    with open(path) as library:
        for line in library:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                cells[fields[1]] = fields[2:]
    if not cells:
        raise NetlistError(f"{path} holds no .subckt")
    return cells


def spice_name(net):
    """A Verilog net or bit as a SPICE node name."""
    match = NET.match(net.strip())
    if not match:
        raise NetlistError(f"unreadable net {net!r}")
    name, bit = match.groups()
    name = name.lstrip("\\")
    name = re.sub(r"[^\w]", "_", name)
    return f"{name}_{bit}" if bit is not None else name


def statements(text):
    """The module's statements, comments taken out, each without its semicolon."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    # an escaped identifier ends at white space, so a semicolon after one is kept apart
    return [part.strip() for part in re.split(r";", text) if part.strip()]


def port_directions(verilog):
    """Each port bit of the module as its SPICE node name, with input or output, in port order."""
    parts = statements(verilog)
    header = MODULE.match(parts[0]) if parts else None
    if not header:
        raise NetlistError("the netlist does not begin with a module header")
    ports = [port.strip() for port in header.group(2).split(",") if port.strip()]
    declared = {}
    for part in parts[1:]:
        declaration = DECLARATION.match(part)
        if declaration and declaration.group(1) in ("input", "output"):
            kind, high, low, names = declaration.groups()
            for name in names.split(","):
                declared[name.strip()] = (kind, high, low)
    found = []
    for port in ports:
        if port not in declared:
            raise NetlistError(f"port {port} has no input or output declaration")
        kind, high, low = declared[port]
        if high is None:
            found.append((spice_name(port), kind))
        else:
            step = -1 if int(high) >= int(low) else 1
            found += [(f"{port}_{bit}", kind) for bit in range(int(high), int(low) + step, step)]
    return found


def convert(verilog, cells, subckt=None):
    """SPICE text of the one module in verilog, its ports first after VDDD and VSSD."""
    parts = statements(verilog)
    if not parts or not parts[-1].endswith("endmodule"):
        raise NetlistError("no endmodule")
    parts[-1] = parts[-1][: -len("endmodule")].strip()
    if not parts[-1]:
        parts.pop()

    header = MODULE.match(parts[0])
    if not header:
        raise NetlistError("the netlist does not begin with a module header")
    module, port_list = header.groups()
    ports = [port.strip() for port in port_list.split(",") if port.strip()]
    widths = {}
    lines = []
    used = set()

    for part in parts[1:]:
        declaration = DECLARATION.match(part)
        if declaration:
            kind, high, low, names = declaration.groups()
            for name in names.split(","):
                name = name.strip()
                if not re.fullmatch(IDENTIFIER, name):
                    raise NetlistError(f"unreadable declaration: {part!r}")
                widths[name] = None if high is None else (int(high), int(low))
            continue
        if part.startswith("assign"):
            raise NetlistError(f"assign is not a cell and is not converted: {part!r}")
        instance = INSTANCE.match(part)
        if not instance:
            raise NetlistError(f"unreadable statement: {part[:80]!r}")
        cell, name, body = instance.groups()
        if cell not in cells:
            raise NetlistError(f"cell {cell} is not in the cell library")
        connections = dict(CONNECTION.findall(body))
        if len(connections) != body.count("."):
            raise NetlistError(f"unreadable connections of {name}: {body!r}")
        unknown = set(connections) - set(cells[cell])
        if unknown:
            raise NetlistError(f"{name} ({cell}) has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif connections.get(pin):
                nodes.append(spice_name(connections[pin]))
            elif pin in OUTPUT_PINS:
                nodes.append(f"unconnected_{spice_name(name)}_{pin}")
            else:
                raise NetlistError(f"input {pin} of {name} ({cell}) is not connected")
        label = "x" + spice_name(name)
        if label in used:
            raise NetlistError(f"instance {name} appears twice")
        used.add(label)
        lines.append(" ".join([label] + nodes + [cell]))

    pins = []
    for port in ports:
        if port not in widths:
            raise NetlistError(f"port {port} is not declared")
        if widths[port] is None:
            pins.append(spice_name(port))
        else:
            high, low = widths[port]
            step = -1 if high >= low else 1
            pins += [f"{port}_{bit}" for bit in range(high, low + step, step)]
    if not lines:
        raise NetlistError("the module holds no cell")

    name = subckt or module
    return "\n".join([f"* {module}, routed, on the kit's standard-cell netlists (written by tools/gate_netlist.py)",
                      f".subckt {name} VDDD VSSD {' '.join(pins)}", *lines, f".ends {name}", ""])


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: gate_netlist.py ROUTED_VERILOG CELL_LIBRARY OUTPUT [SUBCKT]", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            text = convert(source.read(), read_cells(argv[2]), argv[4] if len(argv) == 5 else None)
    except (OSError, NetlistError) as error:
        print(f"gate_netlist: {error}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as output:
        output.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
