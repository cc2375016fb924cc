#!/usr/bin/env python3
# ==============================================================================
# load_margin.py  follower phase margin over load capacitance
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from gm import supply
from loop import loop_margins, read_loop
from measure import MeasureError, read_columns, report, signoff_dir

LOAD_FILE = "loads.dat"
MARGIN    = 55.0      # deg


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_load_margin(folder, vdd):
    blocks, vcm = read_loop(folder)
    loads = read_columns(Path(folder) / LOAD_FILE, 2)[:, 1]
    if np.any(loads <= 0):
        raise MeasureError(f"{LOAD_FILE} holds a load that is not positive")
    if np.any(np.diff(loads) <= 0):
        raise MeasureError(f"{LOAD_FILE} is not strictly ascending")
    if len(blocks) != loads.size * vcm.size:
        raise MeasureError(f"{len(blocks)} AC sweeps but {loads.size} loads of {vcm.size} common-mode values")

    results = []
    for index, load in enumerate(loads):
        group = blocks[index * vcm.size:(index + 1) * vcm.size]
        try:
            figures = loop_margins(group, vcm, vdd)
        except MeasureError as error:
            raise MeasureError(f"load {load * 1e12:.4g} pF: {error}") from None
        results.append((load, figures))
    return results


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

# The largest load below which every listed load keeps the margin, linear
# between the last load that keeps it and the first that does not. When every
# load keeps it, the heaviest load is returned, which is then only a floor.
def largest_load(loads, margins, target=MARGIN):
    loads, margins = np.asarray(loads, dtype=float), np.asarray(margins, dtype=float)
    if loads.size < 2 or loads.shape != margins.shape:
        raise MeasureError("at least two loads, each with one margin, are needed")
    short = np.flatnonzero(margins < target)
    if not short.size:
        return float(loads[-1])
    first = short[0]
    if first == 0:
        raise MeasureError(f"the margin is {margins[0]:.4g} deg at the lightest load, "
                           f"{loads[0] * 1e12:.4g} pF, already under {target:g} deg")
    share = (margins[first - 1] - target) / (margins[first - 1] - margins[first])
    return float(loads[first - 1] + share * (loads[first] - loads[first - 1]))


def load_name(load):
    return f"{load * 1e12:.4g}".replace(".", "p") + "p"


def load_figures(results, target=MARGIN):
    figures = {}
    for load, margins in results:
        figures[f"pm_{load_name(load)}_deg"] = margins["pm_deg"]
    for load, margins in results:
        figures[f"ugf_{load_name(load)}_mhz"] = margins["ugf_mhz"]
    loads = [load for load, _ in results]
    figures["cload_limit_pf"] = largest_load(loads, [margins["pm_deg"] for _, margins in results], target) * 1e12
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Least phase margin and crossing over common mode at each load, "
                                                 "and the largest load that keeps the margin, from loop.dat, "
                                                 "loopcm.dat and loads.dat in $SIGNOFF_DIR.")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--margin", type=float, default=MARGIN, help="phase margin to keep in deg (default: 55)")
    args = parser.parse_args(argv)

    try:
        figures = load_figures(read_load_margin(signoff_dir(), supply(args.vdd)), args.margin)
        text = report(figures)
    except MeasureError as error:
        print(f"error: load_margin: {error}", file=sys.stderr)
        return 1

    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
