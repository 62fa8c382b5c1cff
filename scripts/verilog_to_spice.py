#!/usr/bin/env python3
"""Gate-level Verilog from Yosys to a SPICE subcircuit of standard cells."""

import argparse
import re
import sys

SUPPLIES = ("VDD", "VSS")
TIE_CELLS = {"0": ("sg13g2_tielo", "L_LO"), "1": ("sg13g2_tiehi", "L_HI")}
OUTPUT_PINS = {"Q", "Q_N", "X", "Y", "Z", "GCLK", "L_HI", "L_LO"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET_REF = re.compile(r"^(" + IDENTIFIER + r")\s*(?:\[\s*(\d+)\s*\])?$")
CONSTANT = re.compile(r"^1'[bB]([01xXzZ])$")


class NetlistError(Exception):
    pass


def read_cell_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"no subcircuits in {path}")
    return ports


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def bit_name(name, index):
    name = name[1:] if name.startswith("\\") else name
    clean = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return clean if index is None else f"{clean}{index}"


def expand(name, width_range):
    if width_range is None:
        return [(name, None)]
    high, low = width_range
    step = -1 if high >= low else 1
    return [(name, index) for index in range(high, low + step, step)]


def parse_range(text):
    if not text:
        return None
    match = re.fullmatch(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", text.strip())
    if not match:
        raise NetlistError(f"unsupported range {text!r}")
    return int(match.group(1)), int(match.group(2))


def parse_module(text, top):
    match = re.search(r"\bmodule\s+" + re.escape(top) + r"\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise NetlistError(f"module {top} not found")
    body = match.group(2)
    statements = [part.strip() for part in body.split(";") if part.strip()]

    directions = {}
    ranges = {}
    assigns = []
    instances = []
    declaration = re.compile(r"^(input|output|inout|wire)\s*(\[[^\]]*\])?\s*(.+)$", re.S)
    instance = re.compile(r"^(" + IDENTIFIER + r")\s+(" + IDENTIFIER + r")\s*\((.*)\)$", re.S)
    pin = re.compile(r"\.(" + IDENTIFIER + r")\s*\(\s*([^()]*?)\s*\)")

    for statement in statements:
        found = declaration.match(statement)
        if found:
            kind, width, names = found.groups()
            for name in (item.strip() for item in names.split(",")):
                ranges[name] = parse_range(width)
                if kind != "wire":
                    directions[name] = kind
            continue
        if statement.startswith("assign"):
            left, _, right = statement[len("assign"):].partition("=")
            assigns.append((left.strip(), right.strip()))
            continue
        found = instance.match(statement)
        if found:
            cell, name, pins = found.groups()
            connections = dict(pin.findall(pins))
            if pin.sub("", pins).replace(",", "").strip():
                raise NetlistError(f"instance {name}: only named single-bit connections are supported")
            instances.append((cell, name, connections))
            continue
        raise NetlistError(f"unsupported statement: {statement[:60]!r}")
    return directions, ranges, assigns, instances


def resolve(reference, ranges):
    """A single-bit reference as (name, index), or ('const', value)."""
    reference = reference.strip()
    constant = CONSTANT.match(reference)
    if constant:
        value = constant.group(1)
        if value not in "01":
            raise NetlistError(f"undefined constant {reference}")
        return ("const", value)
    found = NET_REF.match(reference)
    if not found:
        raise NetlistError(f"unsupported connection {reference!r}")
    name, index = found.group(1), found.group(2)
    if name not in ranges:
        raise NetlistError(f"undeclared net {name}")
    if ranges[name] is not None and index is None:
        raise NetlistError(f"multi-bit net {name} used as one bit")
    return (name, None if index is None else int(index))


def parse_domains(items):
    """Instance name prefixes and the supply that their cells' VDD pin takes."""
    domains = []
    for item in items:
        prefix, _, supply = item.partition("=")
        if not prefix or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", supply) or supply in SUPPLIES:
            raise NetlistError(f"domain {item!r} is not PREFIX=SUPPLY with a supply other than VDD and VSS")
        domains.append((prefix, supply))
    return domains


def convert(verilog, top, cell_ports, port_order, domains=()):
    directions, ranges, assigns, instances = parse_module(strip_comments(verilog), top)
    domain_supplies = {supply for _, supply in domains}

    port_bits = {}
    for name in directions:
        for bit in expand(name, ranges[name]):
            port_bits[bit] = bit_name(*bit)
    module_ports = set(port_bits.values())
    wanted = [port for port in port_order if port not in SUPPLIES and port not in domain_supplies]
    if sorted(wanted) != sorted(module_ports) or list(port_order[-2:]) != list(SUPPLIES):
        raise NetlistError(f"port order {port_order} does not match module ports {sorted(module_ports)} plus VDD VSS")
    missing = domain_supplies - set(port_order)
    if missing:
        raise NetlistError(f"domain supplies {sorted(missing)} are not in the port order")
    if domain_supplies & module_ports:
        raise NetlistError(f"domain supplies {sorted(domain_supplies & module_ports)} are also module ports")

    # merge assigned nets, keeping port names
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    def union(first, second):
        first, second = find(first), find(second)
        if first == second:
            return
        if first in port_bits and second in port_bits:
            raise NetlistError(f"ports {bit_name(*first)} and {bit_name(*second)} are shorted")
        if first in port_bits:
            parent[second] = first
        else:
            parent[first] = second

    constant_nets = {}
    for left, right in assigns:
        target = resolve(left, ranges)
        source = resolve(right, ranges)
        if target[0] == "const":
            raise NetlistError(f"assignment to a constant: {left}")
        if source[0] == "const":
            constant_nets[target] = source[1]
        else:
            union(target, source)

    names = {}
    used = set(module_ports) | set(SUPPLIES) | domain_supplies

    def spice_net(bit):
        root = find(bit)
        if root in port_bits:
            return port_bits[root]
        if root not in names:
            candidate = bit_name(*root)
            if candidate in used:
                candidate = f"n_{candidate}"
            while candidate in used:
                candidate += "_"
            used.add(candidate)
            names[root] = candidate
        return names[root]

    lines = []
    ties = {}

    def tie(value):
        if value not in ties:
            cell, output = TIE_CELLS[value]
            ties[value] = f"tie_{output.lower()}"
            used.add(ties[value])
            lines.append(("tie" + value, cell, {output: ties[value]}))
        return ties[value]

    for cell, name, connections in instances:
        if cell not in cell_ports:
            raise NetlistError(f"cell {cell} is not in the cell library")
        nets = {}
        for pin_name, reference in connections.items():
            source = resolve(reference, ranges) if reference else None
            if source is None:
                continue
            nets[pin_name] = tie(source[1]) if source[0] == "const" else spice_net(source)
        lines.append((bit_name(name, None), cell, nets))

    for bit, value in constant_nets.items():
        root = find(bit)
        cell, output = TIE_CELLS[value]
        lines.append((f"tie_{spice_net(root)}", cell, {output: spice_net(root)}))

    driven = set()
    instance_names = set()
    prefixes_used = set()
    text = []
    for name, cell, nets in lines:
        order = cell_ports[cell]
        supply = "VDD"
        for prefix, domain_supply in domains:
            if name.startswith(prefix):
                supply = domain_supply
                prefixes_used.add(prefix)
                break
        row = []
        for pin_name in order:
            if pin_name == "VDD":
                row.append(supply)
            elif pin_name in SUPPLIES:
                row.append(pin_name)
            elif pin_name in nets:
                row.append(nets[pin_name])
                if pin_name in OUTPUT_PINS:
                    if nets[pin_name] in driven:
                        raise NetlistError(f"net {nets[pin_name]} has more than one driver")
                    driven.add(nets[pin_name])
            elif pin_name in OUTPUT_PINS:
                row.append(f"open_{name}_{pin_name}")
            else:
                raise NetlistError(f"instance {name}: input {pin_name} of {cell} is not connected")
        extra = set(nets) - set(order)
        if extra:
            raise NetlistError(f"instance {name}: {cell} has no pin {sorted(extra)}")
        if name in instance_names:
            raise NetlistError(f"instance name {name} is used twice")
        instance_names.add(name)
        text.append(f"X{name} {' '.join(row)} {cell}")

    for bit, port in port_bits.items():
        if directions[bit[0]] == "output" and port not in driven:
            raise NetlistError(f"output {port} has no driver")
    for prefix, _ in domains:
        if prefix not in prefixes_used:
            raise NetlistError(f"no instance name starts with the domain prefix {prefix}")

    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", required=True, help="standard-cell SPICE library, for pin order")
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, VDD and VSS last")
    parser.add_argument("--domain", action="append", default=[], metavar="PREFIX=SUPPLY",
                        help="cells whose instance name starts with PREFIX take SUPPLY on their VDD pin")
    args = parser.parse_args()

    port_order = args.ports.split()
    try:
        with open(args.verilog) as handle:
            verilog = handle.read()
        body = convert(verilog, args.top, read_cell_ports(args.cells), port_order,
                       parse_domains(args.domain))
    except (OSError, NetlistError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1

    with open(args.spice, "w") as handle:
        handle.write(f"* Generated by scripts/verilog_to_spice.py from {args.verilog}, do not edit\n")
        handle.write(f".subckt {args.top} {' '.join(port_order)}\n")
        handle.write("\n".join(body) + "\n")
        handle.write(f".ends {args.top}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
