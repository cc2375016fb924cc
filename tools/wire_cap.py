#!/usr/bin/env python3
# ==============================================================================
# wire_cap.py  capacitance that a parent cell's wires add to its nets
# ==============================================================================

import argparse
import sys
from pathlib import Path


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def cards(path):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(path):
    """Ports and instances of every subcircuit, by name."""
    found = {}
    current = None
    for line in cards(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            found[current] = {"ports": words[2:], "instances": []}
        elif head.startswith(".ends"):
            current = None
        elif current and head.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            found[current]["instances"].append((words[0], nets[:-1], nets[-1]))
    return found


def net_capacitance(path):
    """Total capacitance on each node, in fF, over every capacitor that touches it."""
    total = {}
    for line in cards(path):
        words = line.split()
        if not words[0].upper().startswith("C") or len(words) < 4:
            continue
        try:
            value = float(words[3]) * 1e15
        except ValueError:
            sys.exit(f"wire_cap: unread capacitor in {path}: {line}")
        for node in words[1:3]:
            total[node] = total.get(node, 0.0) + value
    if not total:
        sys.exit(f"wire_cap: no capacitor in {path}")
    return total


# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------
# A net's wire capacitance is its capacitance in the parent's extraction less
# what each child's own extraction gives the ports on it.

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--schematic", required=True, help="netlist holding the cell and its children")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice extractions")
    args = parser.parse_args()

    circuits = subcircuits(args.schematic)
    if args.cell not in circuits:
        sys.exit(f"wire_cap: no subcircuit {args.cell} in {args.schematic}")
    folder = Path(args.extracted)
    parent = net_capacitance(folder / f"{args.cell}.spice")

    children = {}
    for name, nets, model in circuits[args.cell]["instances"]:
        extraction = folder / f"{model}.spice"
        if not extraction.exists():
            sys.exit(f"wire_cap: {name} is a {model}, which has no extraction in {folder}")
        children[name] = (dict(zip(circuits[model]["ports"], nets)), net_capacitance(extraction))

    print(f"{'net':>10} {'parent_ff':>10} {'children_ff':>12} {'wire_ff':>8}")
    for net in args.nets:
        if net not in parent:
            sys.exit(f"wire_cap: net {net} has no capacitance in the extraction of {args.cell}")
        inside = 0.0
        for ports, capacitance in children.values():
            inside += sum(capacitance.get(port, 0.0) for port, joined in ports.items() if joined == net)
        print(f"{net:>10} {parent[net]:>10.2f} {inside:>12.2f} {parent[net] - inside:>8.2f}")


if __name__ == "__main__":
    main()
