#!/usr/bin/env python3
# ==============================================================================
# rail_drop.py  supply drop along the op-amp's metal 5 rails
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"via3": (70, 44), "via4": (71, 44), "m5": (72, 20)}


# ------------------------------------------------------------------------------
# Kit resistances
# ------------------------------------------------------------------------------
# Magic's technology file gives sheet resistance in milliohm per square and
# contact resistance in milliohm per cut.

def kit_resistance(tech):
    text = Path(tech).read_text()
    sheet = re.search(r"^\s*resist\s+\(allm5\)/metal5\s+(\d+)", text, re.M)
    cuts = {name: re.search(rf"^\s*contact\s+{name}\s+(\d+)", text, re.M) for name in ("via3", "via4")}
    if sheet is None or None in cuts.values():
        sys.exit(f"rail_drop: no metal 5, via3 or via4 resistance in {tech}")
    return float(sheet.group(1)) / 1e3, {name: float(m.group(1)) / 1e3 for name, m in cuts.items()}


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def boxes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    return [shape.bbox().to_dtype(layout.dbu) for shape in cell.shapes(index).each() if shape.is_box()]


def left_rails(layout, cell):
    """Span of each metal 5 rail where it starts on the cell's left edge."""
    metal = db.Region()
    for box in boxes(layout, cell, "m5"):
        metal.insert(box.to_itype(layout.dbu))
    edge = db.Region(db.DBox(0, cell.dbbox().bottom, 1.0, cell.dbbox().top).to_itype(layout.dbu))
    return [piece.bbox().to_dtype(layout.dbu) for piece in (metal.merged() & edge).each()]


def columns(cuts, rail):
    """Cuts under one rail, grouped by column centre x."""
    found = {}
    for cut in cuts:
        if cut.bottom >= rail.bottom and cut.top <= rail.top:
            x = round(cut.center().x, 2)
            found[x] = found.get(x, 0) + 1
    return found


# ------------------------------------------------------------------------------
# Drop
# ------------------------------------------------------------------------------
# The pin is the rail's left end, and the rail keeps its height there out to
# the last column. The whole current is taken at each column in turn, so the
# farthest column gives an upper bound on every leaf's drop.

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--tech", required=True)
    parser.add_argument("--current", type=float, default=500e-6, help="A")
    args = parser.parse_args()

    sheet, cut_ohm = kit_resistance(args.tech)
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    rails = left_rails(layout, top)
    if len(rails) != 2:
        sys.exit(f"rail_drop: {len(rails)} metal 5 rails from the left edge of {top.name}, not 2")
    via3 = boxes(layout, top, "via3")
    via4 = boxes(layout, top, "via4")

    print(f"{'rail':>10} {'column_um':>10} {'via4':>5} {'via3':>5} {'rail_ohm':>9} {'via_ohm':>8} {'drop_mv':>8}")
    worst = 0.0
    for rail in sorted(rails, key=lambda box: box.bottom):
        stacks4 = columns(via4, rail)
        stacks3 = columns(via3, rail)
        if not stacks4:
            sys.exit(f"rail_drop: no via4 under the rail at y {rail.bottom}")
        for x, count4 in sorted(stacks4.items()):
            count3 = sum(n for x3, n in stacks3.items() if abs(x3 - x) < 0.5)
            if count3 == 0:
                sys.exit(f"rail_drop: no via3 under the via4 column at x {x}")
            rail_ohm = sheet * x / rail.height()
            via_ohm = cut_ohm["via4"] / count4 + cut_ohm["via3"] / count3
            drop = args.current * (rail_ohm + via_ohm) * 1e3
            worst = max(worst, drop)
            print(f"{rail.bottom:>4.1f}-{rail.top:<5.1f} {x:>10.2f} {count4:>5} {count3:>5} "
                  f"{rail_ohm:>9.3f} {via_ohm:>8.3f} {drop:>8.3f}")
    print(f"worst_drop_mv = {worst:.3f}")


if __name__ == "__main__":
    main()
