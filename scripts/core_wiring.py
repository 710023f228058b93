#!/usr/bin/env python3
"""Capacitance of the wiring between the core's blocks, from the core's extraction less the leaves' own.

usage: core_wiring.py [CORE.spice] [--leaves DIR]

Each net's total is the sum of every capacitor on it, to ground or to another
net. The leaves' totals are taken from their own extractions, on the ports
that analog/ldo_core.spice joins to that net.
"""
import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETS = ["OUT1", "VREP", "GATE", "FBA", "FBD", "VOUT"]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subcircuit(path, name):
    """Ports and capacitors of one .subckt in a netlist."""
    ports, capacitors, inside = [], [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name.lower()
            ports = words[2:] if inside else ports
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc" and len(words) >= 4:
            capacitors.append((words[1].upper(), words[2].upper(), value(words[3])))
    return ports, capacitors


def total(capacitors, net):
    return sum(farads for a, b, farads in capacitors if (a == net) != (b == net))


def instances():
    """{leaf: {port: core net}} from the core's schematic."""
    found, ports = {}, {}
    for path in (ROOT / "analog").glob("*.spice"):
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports[words[1].lower()] = words[2:]
    for line in (ROOT / "analog/ldo_core.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            leaf = words[-1].lower()
            found[leaf] = dict(zip([port.upper() for port in ports[leaf]], [net.upper() for net in words[1:-1]]))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("core", nargs="?", default="build/extracted/core_merged.spice")
    parser.add_argument("--leaves", default="build/extracted", help="folder of the leaves' own extractions, NAME.spice")
    args = parser.parse_args()

    _, core = subcircuit(Path(args.core), "ldo_core")
    leaves = {leaf: subcircuit(Path(args.leaves) / f"{leaf}.spice", leaf)[1] for leaf in instances()}
    print(f"{'net':6} {'core fF':>9} {'leaves fF':>10} {'wiring fF':>10}")
    for net in NETS:
        own = sum(total(leaves[leaf], port) for leaf, joins in instances().items() for port, joined in joins.items() if joined == net)
        whole = total(core, net)
        print(f"{net:6} {whole * 1e15:9.2f} {own * 1e15:10.2f} {(whole - own) * 1e15:10.2f}")


if __name__ == "__main__":
    main()
