#!/usr/bin/env python3
"""Write a mapped gate-level Verilog netlist as a SPICE subcircuit of kit standard cells."""

import argparse
import os
import re
import sys

GROUND_PINS = {"VGND": "VSS", "VNB": "VSS"}
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD"}
RESERVED = {"vdd", "vss", "0", "gnd"}

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "reg"}
IDENTIFIER = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*")
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+|\S")


class NetlistError(Exception):
    pass


def kit_dir():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set")
    return os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd")


def read_cell_ports(path):
    ports = {}
    with open(path) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"{path}: no subcircuit found")
    return ports


def read_directions(path):
    directions = {}
    with open(path) as handle:
        text = handle.read()
    for match in re.finditer(r"\bmodule\s+(\S+)\s*\((.*?)\bendmodule\b", text, re.S):
        pins = {}
        for kind, names in re.findall(r"\b(input|output|inout)\s+([^;]*);", match.group(2)):
            for name in names.split(","):
                pins[name.strip()] = kind
        directions[match.group(1)] = pins
    if not directions:
        raise NetlistError(f"{path}: no module found")
    return directions


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def statements(text):
    tokens = TOKEN.findall(strip_comments(text))
    statement = []
    for token in tokens:
        if token == ";":
            yield statement
            statement = []
        else:
            statement.append(token)
    if statement and statement != ["endmodule"]:
        raise NetlistError(f"statement without ';': {' '.join(statement[:8])}")


def name_of(token):
    return token[1:] if token.startswith("\\") else token


def parse_range(tokens, at):
    """Returns (msb, lsb, next index) for an optional [msb:lsb]."""
    if at < len(tokens) and tokens[at] == "[":
        try:
            msb, colon, lsb, close = tokens[at + 1:at + 5]
            if colon != ":" or close != "]":
                raise ValueError
            return int(msb), int(lsb), at + 5
        except ValueError:
            raise NetlistError(f"bad range in: {' '.join(tokens)}") from None
    return None, None, at


def parse_bit(tokens, widths):
    """One single-bit expression: a net, a bit of a bus or a constant."""
    if not tokens:
        return None
    if len(tokens) == 1 and re.fullmatch(r"1'[bB][01]", tokens[0]):
        return ("const", tokens[0][-1])
    name = name_of(tokens[0])
    if len(tokens) == 1:
        width = widths.get(name)
        if width is None:
            raise NetlistError(f"undeclared net {name}")
        if width[0] is not None:
            raise NetlistError(f"bus {name} on a single-bit pin")
        return (name, None)
    if len(tokens) == 4 and tokens[1] == "[" and tokens[3] == "]" and tokens[2].isdigit():
        width = widths.get(name)
        index = int(tokens[2])
        if width is None or width[0] is None:
            raise NetlistError(f"undeclared bus {name}")
        if not min(width) <= index <= max(width):
            raise NetlistError(f"{name}[{index}] is outside the bus")
        return (name, index)
    raise NetlistError(f"unsupported expression: {' '.join(tokens)}")


def parse_netlist(text):
    module = None
    port_order = []
    directions = {}
    widths = {}
    instances = []
    assigns = []
    for statement in statements(text):
        if not statement:
            continue
        head = statement[0]
        if head == "endmodule":
            statement = statement[1:]
            if module is None or not statement:
                continue
            head = statement[0]
        if head == "module":
            if module is not None:
                raise NetlistError("more than one module")
            if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
                raise NetlistError(f"bad module header: {' '.join(statement[:12])}")
            module = name_of(statement[1])
            port_order = [name_of(t) for t in statement[3:-1] if t != ","]
        elif head in ("input", "output", "inout", "wire"):
            msb, lsb, at = parse_range(statement, 1)
            names = statement[at::2]
            if not names or any(t != "," for t in statement[at + 1::2]) \
                    or any(not IDENTIFIER.fullmatch(n) or n in KEYWORDS for n in names):
                raise NetlistError(f"cannot read: {' '.join(statement[:12])}")
            for token in names:
                name = name_of(token)
                if head != "wire":
                    directions[name] = head
                widths[name] = (msb, lsb)
        elif head == "assign":
            if "=" not in statement:
                raise NetlistError(f"bad assign: {' '.join(statement)}")
            split = statement.index("=")
            assigns.append((statement[1:split], statement[split + 1:]))
        elif module is not None and len(statement) >= 4 and statement[2] == "(" \
                and statement[-1] == ")":
            instances.append((name_of(head), name_of(statement[1]), statement[3:-1]))
        else:
            raise NetlistError(f"cannot read: {' '.join(statement[:12])}")
    if module is None:
        raise NetlistError("no module found")
    for port in port_order:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return module, port_order, directions, widths, instances, assigns


def parse_pins(tokens, cell, instance):
    pins = {}
    at = 0
    while at < len(tokens):
        if tokens[at] == ",":
            at += 1
            continue
        if tokens[at] != "." or at + 2 >= len(tokens) or tokens[at + 2] != "(":
            raise NetlistError(f"{instance} ({cell}): connections must be by name")
        pin = tokens[at + 1]
        depth = 0
        end = at + 2
        while end < len(tokens):
            if tokens[end] == "(":
                depth += 1
            elif tokens[end] == ")":
                depth -= 1
                if depth == 0:
                    break
            end += 1
        if end == len(tokens):
            raise NetlistError(f"{instance} ({cell}): unbalanced parentheses")
        if pin in pins:
            raise NetlistError(f"{instance} ({cell}): pin {pin} connected twice")
        pins[pin] = tokens[at + 3:end]
        at = end + 1
    return pins


def spice_name(name, index, is_port):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if index is None:
        return base
    return f"{base}{index}" if is_port else f"{base}_{index}"


def convert(text, cell_ports, cell_directions, subckt, source):
    _, port_order, directions, widths, instances, assigns = parse_netlist(text)

    # port bits, buses in ascending index order
    port_bits = []
    for port in port_order:
        msb, lsb = widths[port]
        if msb is None:
            port_bits.append((port, None))
        else:
            port_bits.extend((port, i) for i in range(min(msb, lsb), max(msb, lsb) + 1))

    names = {}
    taken = {}

    def node(bit):
        if bit in names:
            return names[bit]
        is_port = bit[0] in directions
        name = spice_name(bit[0], bit[1], is_port)
        candidate = name
        suffix = 1
        while candidate.lower() in taken or candidate.lower() in RESERVED:
            if is_port:
                raise NetlistError(f"port {bit[0]} clashes with another net as {candidate}")
            candidate = f"{name}_n{suffix}"
            suffix += 1
        taken[candidate.lower()] = bit
        names[bit] = candidate
        return candidate

    for bit in port_bits:
        node(bit)

    # assigns join nets, and a port keeps its own name
    alias = {}

    def root(bit):
        while bit in alias:
            bit = alias[bit]
        return bit

    for left, right in assigns:
        target = parse_bit(left, widths)
        value = parse_bit(right, widths)
        if target is None or value is None or target[0] == "const" or value[0] == "const":
            raise NetlistError(f"unsupported assign: {' '.join(left)} = {' '.join(right)}")
        target, value = root(target), root(value)
        if target == value:
            continue
        target_port = target[0] in directions
        value_port = value[0] in directions
        if target_port and value_port:
            raise NetlistError(f"assign joins two ports, {target[0]} and {value[0]}")
        if target_port:
            alias[value] = target
        else:
            alias[target] = value

    lines = [f"* generated by tools/mapped_to_spice.py from {source}"]
    header = [subckt] + [names[bit] for bit in port_bits] + ["VDD", "VSS"]
    lines.append(wrap(".subckt", header))

    instance_names = set()
    for cell, instance, tokens in instances:
        if cell not in cell_ports:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit's SPICE library")
        pins = parse_pins(tokens, cell, instance)
        known = cell_directions.get(cell)
        if known is None:
            raise NetlistError(f"{instance}: cell {cell} has no pin directions")
        for pin in pins:
            if pin not in cell_ports[cell] or pin in GROUND_PINS or pin in SUPPLY_PINS:
                raise NetlistError(f"{instance}: {cell} has no signal pin {pin}")
        nodes = []
        for pin in cell_ports[cell]:
            if pin in GROUND_PINS:
                nodes.append(GROUND_PINS[pin])
                continue
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bit = parse_bit(pins.get(pin, []), widths)
            if bit is None:
                if known.get(pin) != "output":
                    raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
                nodes.append(node((f"{instance}_{pin}_open", None)))
            elif bit[0] == "const":
                raise NetlistError(f"{instance}: constant on {pin}, tie cells are expected")
            else:
                nodes.append(node(root(bit)))
        spice_instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if spice_instance.lower() in instance_names:
            raise NetlistError(f"instance name {spice_instance} is used twice")
        instance_names.add(spice_instance.lower())
        lines.append(wrap(spice_instance, nodes + [cell]))

    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def wrap(first, words, width=100):
    lines = []
    line = first
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog from synthesis")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--subckt", default="rf_sequencer_logic")
    parser.add_argument("--cells", help="kit SPICE library (default: from PDK_ROOT)")
    parser.add_argument("--directions", help="kit Verilog blackboxes (default: from PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        cells = args.cells or os.path.join(kit_dir(), "spice", "sky130_fd_sc_hd.spice")
        directions = args.directions or os.path.join(
            kit_dir(), "verilog", "sky130_fd_sc_hd__blackbox.v")
        with open(args.netlist) as handle:
            text = handle.read()
        spice = convert(text, read_cell_ports(cells), read_directions(directions),
                        args.subckt, os.path.basename(args.netlist))
    except (NetlistError, OSError) as error:
        print(f"mapped_to_spice: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
