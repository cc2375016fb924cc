#!/usr/bin/env python3
# ==============================================================================
# load_margin_plot.py  phase margin over load, table and picture
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from load_margin import MARGIN, largest_load      # noqa: E402
from measure import MeasureError, read_columns    # noqa: E402

BENCH   = "load_margin"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SIZE    = (5.6, 3.4)                               # in
DPI     = 100

FIGURE  = re.compile(r"^pm_(\w+)p_deg = (\S+)$")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# A run whose log says it simulated schematics is refused, because the
# datasheet gives these figures as those of the extracted leaf layouts.
def read_run(runs, corner):
    log = runs / f"{corner}.log"
    folder = runs / corner / "spec" / BENCH / corner
    try:
        text = log.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error.strerror}") from None
    if "Schematic of" in text or "--schematic" in text:
        raise MeasureError(f"{log} is a run on schematics, not on the extracted layouts")

    loads = read_columns(folder / "loads.dat", 2)[:, 1] * 1e12
    post = folder / "post.log"
    try:
        lines = post.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {post}: {error.strerror}") from None
    margins = {}
    for line in lines:
        if match := FIGURE.match(line.strip()):
            margins[float(match[1].replace("p", "."))] = float(match[2])
    missing = [load for load in loads if round(float(load), 6) not in margins]
    if missing:
        raise MeasureError(f"{post} gives no phase margin at {', '.join(f'{load:g}' for load in missing)} pF")
    return [(float(load), margins[round(float(load), 6)]) for load in loads]


def limit(curve):
    loads, margins = zip(*curve)
    value = largest_load(loads, margins, MARGIN)
    return value, min(margins) >= MARGIN


def limit_text(curve):
    value, every = limit(curve)
    return f"more than {value:g} pF" if every else f"{value:.3g} pF"


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

def write_table(curves, worst, extra, path):
    columns = ["tt", worst] + extra
    heads = ["tt", f"worst corner ({worst})"] + [f"{name} (crossing)" for name in extra]
    lines = ["| load | " + " | ".join(heads) + " |", "|---|" + "---|" * len(columns)]
    for index, (load, _) in enumerate(curves["tt"]):
        cells = [f"{curves[name][index][1]:.1f} deg" for name in columns]
        lines.append(f"| {load:g} pF | " + " | ".join(cells) + " |")
    lines.append(f"| largest load for {MARGIN:g} deg | "
                 + " | ".join(limit_text(curves[name]) for name in columns) + " |")
    path.write_text("\n".join(lines) + "\n")
    print(path.read_text(), end="")


def draw(curves, worst, extra, path):
    figure, axes = plt.subplots(figsize=SIZE)
    styles = {"tt": "-o", worst: "-s"}
    labels = {"tt": "tt", worst: f"{worst}, worst corner"}
    for name in ["tt", worst] + extra:
        loads, margins = zip(*curves[name])
        axes.plot(loads, margins, styles.get(name, "--^"), markersize=3.5,
                  label=labels.get(name, f"{name}, crossing"))
    axes.axhline(MARGIN, color="grey", linewidth=0.9, linestyle=":")
    axes.text(loads[-1], MARGIN + 0.8, f"{MARGIN:g} deg", ha="right", va="bottom", fontsize=8, color="grey")
    axes.set_xscale("log")
    axes.set_xticks([1, 2, 5, 10, 20], labels=["1", "2", "5", "10", "20"])
    axes.set_xlabel("load capacitance, with 20 kohm to VDD/2 (pF)")
    axes.set_ylabel("least phase margin over CM (deg)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin over load at tt, the worst of the five corners "
                                                 "and any further corners, from the runs of make load-margin.")
    parser.add_argument("--runs", default="build/load_margin", help="folder of the runs, one CORNER.log each")
    parser.add_argument("--extra", nargs="*", default=[], help="further corners drawn beside the five")
    parser.add_argument("--png", default="doc/load_margin.png")
    parser.add_argument("--table", default="build/load_margin/table.md")
    args = parser.parse_args(argv)

    runs = ROOT / args.runs
    try:
        curves = {corner: read_run(runs, corner) for corner in CORNERS + args.extra}
        worst = min(CORNERS, key=lambda corner: limit(curves[corner])[0])
        write_table(curves, worst, args.extra, ROOT / args.table)
    except MeasureError as error:
        print(f"error: load_margin_plot: {error}", file=sys.stderr)
        return 1
    draw(curves, worst, args.extra, ROOT / args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
