#!/usr/bin/env python3
"""Mapped or routed Verilog to a SPICE subcircuit of kit standard cells."""

import argparse
import re
import sys

MODULE = "ishmarg_ctrl"
SUPPLIES = ["VDD", "VSS"]


def bus(name, width):
    return [f"{name}{i}" for i in range(width)]


PORTS = (["CLK", "CE", "WE"] + bus("A", 4) + bus("D", 16)
         + ["RST_N"] + bus("RA", 4)
         + ["WLE_RD", "WLE_WR", "PRE_N", "RDF"] + bus("WD", 16))

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[sS]?[bodhBODH][0-9a-fA-FxzXZ_?]+|\d+|\S")
PLAIN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
BIT = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]")


class ParseError(Exception):
    pass


def spice_name(token, names):
    """Return a SPICE name for a Verilog identifier, unique in names."""
    name = token[1:] if token.startswith("\\") else token
    match = BIT.fullmatch(name)
    if match:
        name = match.group(1) + match.group(2)
    elif not PLAIN.fullmatch(name):
        raise ParseError(f"cannot express identifier {token!r} as a SPICE name")

    # Fold case because ngspice does
    key = name.lower()
    if names.setdefault(key, token) != token:
        raise ParseError(f"{token} and {names[key]} both become {name} in SPICE")
    return name


def read_pin_orders(path):
    """Return {cell: [pins]} from the .subckt lines of a SPICE library."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    orders = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    if not orders:
        raise ParseError(f"no .subckt found in {path}")
    return orders


def read_outputs(path):
    """Return {cell: {output pins}} from the module headers of the kit's Verilog models."""
    with open(path) as handle:
        text = re.sub(r"/\*.*?\*/|//[^\n]*", " ", handle.read(), flags=re.S)
    outputs = {}
    for cell, body in re.findall(r"\bmodule\s+(\w+)\b(.*?)\bendmodule\b", text, flags=re.S):
        pins = set()
        for declaration in re.findall(r"\boutput\b([^;]*);", body):
            pins.update(re.findall(r"\w+", re.sub(r"\[[^]]*\]|\b(?:wire|reg)\b", " ", declaration)))
        outputs[cell] = pins
    if not outputs:
        raise ParseError(f"no module found in {path}")
    return outputs


def open_node(name, pin, used):
    """Return a node of its own for an output pin that drives nothing."""
    node = f"{name}_{pin}_open"
    if node.lower() in used:
        raise ParseError(f"node {node} for the open pin {pin} of {name} is already a net")
    used.add(node.lower())
    return node


def expect(tokens, position, value):
    if position >= len(tokens) or tokens[position] != value:
        found = tokens[position] if position < len(tokens) else "end of file"
        raise ParseError(f"expected {value!r}, found {found!r}")
    return position + 1


def parse_instance(tokens, position, nets, instances):
    """Parse 'TYPE NAME ( .PIN(NET), ... );' and return it with the next position."""
    cell, name = tokens[position], tokens[position + 1]
    position = expect(tokens, position + 2, "(")
    pins = {}
    while tokens[position] != ")":
        position = expect(tokens, position, ".")
        pin = tokens[position]
        position = expect(tokens, position + 1, "(")
        net = tokens[position]
        if pin in pins:
            raise ParseError(f"{cell} {name}: pin {pin} is connected twice")
        if net == ")":
            pins[pin] = None
            position += 1
        else:
            if not (net.startswith("\\") or PLAIN.fullmatch(net)) or tokens[position + 1] != ")":
                raise ParseError(f"{cell} {name}: pin {pin} has a constant or expression, not a net")
            pins[pin] = spice_name(net, nets)
            position = expect(tokens, position + 1, ")")
        if tokens[position] == ",":
            position += 1
    position = expect(tokens, position + 1, ";")
    return (cell, spice_name(name, instances), pins), position


def parse_verilog(path):
    """Return (ports, instances) of the single module in a mapped netlist."""
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"/\*.*?\*/|//[^\n]*|\(\*.*?\*\)", " ", text, flags=re.S)
    tokens = TOKEN.findall(text)

    position = expect(tokens, 0, "module")
    if tokens[position] != MODULE:
        raise ParseError(f"module is {tokens[position]!r}, expected {MODULE!r}")
    position = tokens.index(";", position) + 1

    ports = {}
    instances = []
    nets = {"vdd": "the supply VDD", "vss": "the supply VSS"}
    instance_names = {}
    while position < len(tokens) and tokens[position] != "endmodule":
        keyword = tokens[position]
        if keyword in ("input", "output", "inout", "wire"):
            if tokens[position + 1] == "[":
                raise ParseError("bus declaration found, nets must be split into bits")
            net = spice_name(tokens[position + 1], nets)
            if keyword != "wire":
                ports[net] = keyword
            position = expect(tokens, position + 2, ";")
        elif keyword == "assign":
            statement = " ".join(tokens[position:tokens.index(";", position)])
            raise ParseError(f"cannot express '{statement}' with cells")
        elif keyword.startswith("\\") or PLAIN.fullmatch(keyword):
            instance, position = parse_instance(tokens, position, nets, instance_names)
            instances.append(instance)
        else:
            raise ParseError(f"unexpected {keyword!r}")
    expect(tokens, position, "endmodule")
    if "module" in tokens[position:]:
        raise ParseError("more than one module")
    if len(instance_names) != len(instances):
        raise ParseError("an instance name is used twice")
    return ports, instances


def check_ports(ports):
    if set(ports) != set(PORTS):
        raise ParseError(f"ports differ from the interface: missing {sorted(set(PORTS) - set(ports))},"
                         f" extra {sorted(set(ports) - set(PORTS))}")


def wrap(words):
    lines, line = [], []
    for word in words:
        if line and len(" ".join(line + [word])) > 78:
            lines.append(" ".join(line))
            line = ["+"]
        line.append(word)
    lines.append(" ".join(line))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="netlist written by Yosys or OpenROAD")
    parser.add_argument("library", help="the kit's standard-cell SPICE library")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--models", help="the kit's Verilog models, to give an output that drives"
                        " nothing a node of its own")
    args = parser.parse_args()

    try:
        # Read both netlists
        ports, instances = parse_verilog(args.verilog)
        orders = read_pin_orders(args.library)
        outputs = read_outputs(args.models) if args.models else {}
        check_ports(ports)
        used = {net.lower() for _, _, pins in instances for net in pins.values() if net}
        used |= {net.lower() for net in list(ports) + SUPPLIES}
        print(f"write_spice: {len(instances)} instances in {args.verilog}")

        # Order each instance's nets by its cell's pins
        lines = [f"* {MODULE}, generated by synth/write_spice.py from {args.verilog}", ""]
        lines += wrap([".subckt", MODULE] + PORTS + SUPPLIES)
        for cell, name, pins in instances:
            if cell not in orders:
                raise ParseError(f"cell {cell} ({name}) is not in {args.library}")
            order = orders[cell]
            unknown = set(pins) - set(order) | set(pins) & set(SUPPLIES)
            if unknown:
                raise ParseError(f"{cell} {name}: no signal pin {sorted(unknown)} in the SPICE library")
            nodes = []
            for pin in order:
                if pin in SUPPLIES:
                    nodes.append(pin)
                elif pins.get(pin):
                    nodes.append(pins[pin])
                elif pin in outputs.get(cell, ()):
                    nodes.append(open_node(name, pin, used))
                elif pin in pins:
                    raise ParseError(f"{cell} {name}: pin {pin} is left unconnected")
                else:
                    raise ParseError(f"{cell} {name}: pin {pin} is missing from the netlist")
            lines += wrap([f"X{name}"] + nodes + [cell])
        lines += [f".ends {MODULE}", ""]
    except (OSError, ParseError) as error:
        sys.exit(f"write_spice: error: {error}")
    except (IndexError, ValueError):
        sys.exit(f"write_spice: error: {args.verilog} ends in the middle of a statement")

    # Write only after every instance is resolved
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines))
    print(f"write_spice: wrote {args.output}")


if __name__ == "__main__":
    main()
