#!/usr/bin/env python3
"""Gate-level Verilog from Yosys to a SPICE subcircuit of the kit's standard cells."""

import argparse
import os
import re
import sys
from pathlib import Path

STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
SUPPLY_PINS = {"VDD": 0, "VSS": 1}

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+|\d+|\S")


class NetlistError(ValueError):
    pass


def spice_ports(path):
    """Port order of every .subckt in the kit's SPICE, with continuation lines joined."""
    ports = {}
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError(f"{path} has no .subckt")
    return ports


def liberty_outputs(path):
    """Output pins of every cell in a Liberty file."""
    outputs = {}
    cell = None
    pin = None
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", line)
        if match:
            cell = match.group(1)
            outputs[cell] = set()
            continue
        match = re.match(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if match:
            pin = match.group(1)
            continue
        match = re.match(r"\s*direction\s*:\s*\"?(\w+)\"?", line)
        if match and cell and pin and match.group(1) == "output":
            outputs[cell].add(pin)
    if not outputs:
        raise NetlistError(f"{path} has no cell")
    return outputs


def tokens(text):
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


def name_of(token):
    return token[1:] if token.startswith("\\") else token


class Reader:
    def __init__(self, words):
        self.words = words
        self.at = 0

    def peek(self):
        if self.at >= len(self.words):
            raise NetlistError("the netlist ends inside a module")
        return self.words[self.at]

    def take(self, expected=None):
        word = self.peek()
        self.at += 1
        if expected is not None and word != expected:
            raise NetlistError(f"expected {expected!r}, found {word!r}")
        return word

    def until(self, end):
        taken = []
        while self.peek() != end:
            taken.append(self.take())
        self.take(end)
        return taken

    def net(self):
        """One scalar net: an identifier, possibly with one bit select."""
        word = self.take()
        if re.fullmatch(r"\d+'[bB][01]", word) or re.fullmatch(r"\d+'\w+", word):
            raise NetlistError(f"constant {word} left in the netlist; synthesis must map it to a tie cell")
        if word == "{":
            raise NetlistError("concatenation in a connection; run splitnets before writing the netlist")
        if not re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", word):
            raise NetlistError(f"{word!r} is not a net")
        name = name_of(word)
        if self.peek() == "[":
            self.take("[")
            index = self.take()
            if not index.isdigit() or self.peek() != "]":
                raise NetlistError(f"{name}: only single bit selects are read")
            self.take("]")
            name = f"{name}[{index}]"
        return name


def parse(text):
    """Module name, ports, declared buses, assigns and cell instances of one gate-level module."""
    reader = Reader(tokens(text))
    modules = []
    while reader.at < len(reader.words):
        reader.take("module")
        module = {"name": name_of(reader.take()), "ports": [], "buses": set(), "assigns": [], "cells": []}
        if reader.peek() == "(":
            reader.take("(")
            header = reader.until(")")
            module["ports"] = [name_of(word) for word in header if word != ","]
        reader.take(";")
        while reader.peek() != "endmodule":
            word = reader.take()
            if word in ("input", "output", "inout", "wire"):
                statement = reader.until(";")
                names = statement[statement.index("]") + 1:] if "]" in statement else statement
                names = [name_of(item) for item in names if item != ","]
                if "[" in statement:
                    module["buses"].update(names)
                if word != "wire":
                    module.setdefault(word, set()).update(names)
            elif word == "assign":
                left = reader.net()
                reader.take("=")
                right = reader.net()
                reader.take(";")
                module["assigns"].append((left, right))
            elif re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", word):
                instance = name_of(reader.take())
                reader.take("(")
                pins = {}
                while reader.peek() != ")":
                    if reader.peek() != ".":
                        raise NetlistError(f"{instance}: connections must be by name")
                    reader.take(".")
                    pin = reader.take()
                    reader.take("(")
                    if pin in pins:
                        raise NetlistError(f"{instance}: pin {pin} connected twice")
                    pins[pin] = None if reader.peek() == ")" else reader.net()
                    reader.take(")")
                    if reader.peek() == ",":
                        reader.take(",")
                reader.take(")")
                reader.take(";")
                module["cells"].append((word, instance, pins))
            else:
                raise NetlistError(f"{module['name']}: cannot read {word!r}")
        reader.take("endmodule")
        modules.append(module)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    return modules[0]


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def resolve(module):
    """Net of every Verilog name once the assigns are merged; a port always names its net."""
    ports = set(module["ports"])
    alias = {}

    def find(name):
        while name in alias:
            name = alias[name]
        return name

    for left, right in module["assigns"]:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"assign {left} = {right} joins two ports, which one subcircuit net cannot")
        if a in ports:
            alias[b] = a
        else:
            alias[a] = b
    return find


def convert(text, cells, outputs, supplies, source, include=None):
    module = parse(text)
    if "inout" in module:
        raise NetlistError(f"inout ports are not read ({', '.join(sorted(module['inout']))})")
    for port in module["ports"]:
        if port in module["buses"]:
            raise NetlistError(f"port {port} is a bus; run splitnets -ports")
    find = resolve(module)
    # ngspice folds case, so names are compared in lower case
    used = {supply.lower(): f"supply {supply}" for supply in supplies}
    for port in module["ports"]:
        if used.setdefault(port.lower(), port) != port:
            raise NetlistError(f"ports {used[port.lower()]} and {port} differ only in case")
    names = {}
    drivers = {}
    readers = {}
    lines = []
    for cell, instance, pins in module["cells"]:
        if cell not in cells:
            raise NetlistError(f"{instance}: unknown cell {cell}")
        if cell not in outputs:
            raise NetlistError(f"{instance}: {cell} is not in the Liberty, so its outputs are unknown")
        order = cells[cell]
        if not set(SUPPLY_PINS) <= set(order):
            raise NetlistError(f"{instance}: {cell} has no VDD and VSS pins in the kit's SPICE")
        signal_pins = [pin for pin in order if pin not in SUPPLY_PINS]
        for pin in pins:
            if pin not in signal_pins:
                raise NetlistError(f"{instance}: {cell} has no pin {pin}")
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nodes.append(supplies[SUPPLY_PINS[pin]])
                continue
            if pin not in pins:
                raise NetlistError(f"{instance}: pin {pin} of {cell} is missing")
            is_output = pin in outputs[cell]
            if pins[pin] is None:
                if not is_output:
                    raise NetlistError(f"{instance}: input {pin} of {cell} is left open")
                nodes.append(spice_name(f"{instance}_{pin}_open"))
                continue
            net = find(pins[pin])
            if net.split("[")[0] in module["buses"] and "[" not in net:
                raise NetlistError(f"{instance}: pin {pin} takes the whole bus {net}")
            (drivers if is_output else readers).setdefault(net, []).append(f"{instance}.{pin}")
            node = spice_name(net)
            if used.setdefault(node.lower(), net) != net:
                raise NetlistError(f"nets {used[node.lower()]} and {net} both become {node} in SPICE")
            nodes.append(node)
        name = f"X{spice_name(instance)}"
        if names.setdefault(name.lower(), instance) != instance:
            raise NetlistError(f"instances {names[name.lower()]} and {instance} both become {name} in SPICE")
        lines.append(f"{name} {' '.join(nodes)} {cell}")

    # one driver on every net that is read, and on every output
    for port in module.get("input", ()):
        drivers.setdefault(find(port), []).append(f"input {port}")
    for port in module.get("output", ()):
        readers.setdefault(find(port), []).append(f"output {port}")
    for net, sources in drivers.items():
        if len(sources) > 1:
            raise NetlistError(f"net {net} has {len(sources)} drivers ({', '.join(sources)})")
    for net, sinks in readers.items():
        if net not in drivers:
            raise NetlistError(f"net {net} has no driver ({', '.join(sinks)})")

    for port in module["ports"]:
        if spice_name(port) != port:
            raise NetlistError(f"port {port} is no plain SPICE name")
    head = [f"* generated by scripts/verilog_spice.py from {source}, do not edit"]
    if include:
        head.append(f".include {include}")
    ports = " ".join(module["ports"] + list(supplies))
    return "\n".join(head + [f".subckt {module['name']} {ports}"] + lines + [f".ends {module['name']}"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("--out", required=True)
    parser.add_argument("--spice", default=str(SPICE), help="the kit's standard-cell SPICE, for the port order")
    parser.add_argument("--liberty", default=str(LIBERTY), help="Liberty of the same cells, for pin directions")
    parser.add_argument("--supplies", default="vddd,vss", help="nets for VDD and VSS, in that order")
    parser.add_argument("--no-include", action="store_true", help="leave out the .include of the kit's SPICE")
    args = parser.parse_args(argv)
    supplies = args.supplies.split(",")
    if len(supplies) != 2:
        parser.error("--supplies takes two names")
    try:
        spice = Path(args.spice).resolve()
        text = convert(
            Path(args.verilog).read_text(),
            spice_ports(spice),
            liberty_outputs(args.liberty),
            supplies,
            args.verilog,
            include=None if args.no_include else str(spice),
        )
    except (NetlistError, OSError) as error:
        print(f"verilog_spice: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
