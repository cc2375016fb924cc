#!/usr/bin/env python3
# ==============================================================================
# gm.py  input-stage gm variation over common mode
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, read_columns, report, signoff_dir

DATA_FILE   = "gm.dat"
COLUMNS     = 4
RAIL_MARGIN = 0.1     # V, window is RAIL_MARGIN to VDD - RAIL_MARGIN
END_SLACK   = 1e-3    # V, allowed miss of either window end
MAX_STEP    = 0.030   # V, the deck steps 25 mV


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_gm(path):
    vcm, gm_n, scale, gm_p = read_columns(path, COLUMNS).T
    differ = np.flatnonzero(~np.isclose(scale, vcm, rtol=1e-9, atol=1e-12))
    if differ.size:
        row = differ[0]
        raise MeasureError(f"{Path(path).name} row {row + 1}: columns 1 and 3 differ "
                           f"({vcm[row]:.6g} against {scale[row]:.6g}), so gm_n and gm_p are not on one sweep")
    return vcm, gm_n, gm_p


def supply(vdd=None):
    if vdd is None:
        text = os.environ.get("SIGNOFF_VDD")
        if text is None:
            raise MeasureError("no supply given: set SIGNOFF_VDD or pass --vdd")
        try:
            vdd = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(vdd) or vdd <= 2 * RAIL_MARGIN:
        raise MeasureError(f"supply {vdd} V leaves no common-mode window")
    return vdd


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def gm_variation(vcm, gm_n, gm_p, vdd):
    vcm, gm_n, gm_p = (np.asarray(values, dtype=float) for values in (vcm, gm_n, gm_p))
    if not vcm.shape == gm_n.shape == gm_p.shape or vcm.ndim != 1:
        raise MeasureError("vcm, gm_n and gm_p must be vectors of one length")
    if not (np.all(np.isfinite(vcm)) and np.all(np.isfinite(gm_n)) and np.all(np.isfinite(gm_p))):
        raise MeasureError("data holds NaN or Inf")
    if vcm.size < 2:
        raise MeasureError(f"{vcm.size} points, too few for a sweep")

    falls = np.flatnonzero(np.diff(vcm) <= 0)
    if falls.size:
        where = falls[0]
        raise MeasureError(f"vcm is not strictly increasing at row {where + 2} "
                           f"({vcm[where]:.6g} V then {vcm[where + 1]:.6g} V)")

    # window
    low, high = RAIL_MARGIN, vdd - RAIL_MARGIN
    inside = (vcm >= low - END_SLACK) & (vcm <= high + END_SLACK)
    window = vcm[inside]
    if window.size < 2:
        raise MeasureError(f"fewer than 2 points between {low:.4g} V and {high:.4g} V "
                           f"(sweep runs {vcm[0]:.4g} V to {vcm[-1]:.4g} V)")
    if window[0] > low + END_SLACK:
        raise MeasureError(f"sweep starts at {window[0]:.4g} V and does not cover {low:.4g} V")
    if window[-1] < high - END_SLACK:
        raise MeasureError(f"sweep ends at {window[-1]:.4g} V and does not cover {high:.4g} V")

    steps = np.diff(window)
    widest = int(np.argmax(steps))
    if steps[widest] > MAX_STEP + 1e-9:
        raise MeasureError(f"vcm step of {steps[widest] * 1e3:.4g} mV after {window[widest]:.4g} V "
                           f"exceeds {MAX_STEP * 1e3:.4g} mV")

    # total gm
    total = gm_n[inside] + gm_p[inside]
    dead = np.flatnonzero(total <= 0)
    if dead.size:
        where = dead[0]
        raise MeasureError(f"total gm is {total[where]:.4g} S at {window[where]:.4g} V, not positive, "
                           f"so a pair is dead or gm_p has the wrong sign")

    smallest, largest = int(np.argmin(total)), int(np.argmax(total))
    return {
        "variation_pct": float(100 * (total[largest] - total[smallest]) / total[smallest]),
        "gm_min_us":     float(total[smallest] * 1e6),
        "gm_max_us":     float(total[largest] * 1e6),
        "vcm_at_min_v":  float(window[smallest]),
        "vcm_at_max_v":  float(window[largest]),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Input-stage gm variation over common mode, from gm.dat in $SIGNOFF_DIR.")
    parser.add_argument("--vdd", type=float, help="supply in V (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        vdd = supply(args.vdd)
        figures = gm_variation(*read_gm(signoff_dir() / DATA_FILE), vdd)
        text = report(figures)
    except MeasureError as error:
        print(f"error: gm: {error}", file=sys.stderr)
        return 1

    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
