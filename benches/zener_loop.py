#!/usr/bin/env python3
# ==============================================================================
# zener_loop.py  zener loop margin over its common-mode window
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from gm import supply
from loop import split_blocks, unity_crossing
from measure import MeasureError, read_columns, report, signoff_dir

LOOP_FILE   = "zener_loop.txt"
CM_FILE     = "zener_loop_cm.txt"
WINDOW_FREQ = 1e3     # Hz, where the loop gain decides the window
WINDOW_GAIN = 10.0    # dB, least loop gain at WINDOW_FREQ inside the window
RAIL_MARGIN = 0.1     # V, the sweep runs RAIL_MARGIN to VDD - RAIL_MARGIN
END_SLACK   = 1e-3    # V, allowed miss of either sweep end and of VDD/2
MAX_STEP    = 0.030   # V, the deck steps 25 mV


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_levels(path):
    path = Path(path)
    try:
        words = path.read_text().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not words:
        raise MeasureError(f"{path.name} holds no data")
    try:
        levels = np.array([float(word) for word in words])
    except ValueError:
        raise MeasureError(f"{path.name} holds a word that is not a number") from None
    if not np.all(np.isfinite(levels)):
        raise MeasureError(f"{path.name} holds NaN or Inf")
    return levels


def read_zener(folder):
    freq, real, imaginary = read_columns(Path(folder) / LOOP_FILE, 3).T
    vcm = read_levels(Path(folder) / CM_FILE)
    return split_blocks(freq, real + 1j * imaginary), vcm


# ------------------------------------------------------------------------------
# Checks of the sweep
# ------------------------------------------------------------------------------

def check_grid(blocks):
    # A file cut short leaves a last sweep with fewer points.
    grid = blocks[0][0]
    for number, (freq, _) in enumerate(blocks[1:], 2):
        if freq.size != grid.size or not np.allclose(freq, grid, rtol=1e-9, atol=0):
            raise MeasureError(f"sweep {number} has {freq.size} points on another frequency grid than "
                               f"sweep 1 ({grid.size} points), so the data is cut or mixed")
    if not grid[0] <= WINDOW_FREQ <= grid[-1]:
        raise MeasureError(f"sweeps run {grid[0]:.4g} Hz to {grid[-1]:.4g} Hz and miss {WINDOW_FREQ:.4g} Hz")


def check_levels(vcm, vdd):
    middle, sweep = vcm[0], vcm[1:]
    if abs(middle - vdd / 2) > END_SLACK:
        raise MeasureError(f"first sweep is at {middle:.4g} V, not at VDD/2 = {vdd / 2:.4g} V")
    if sweep.size < 2:
        raise MeasureError(f"{sweep.size} common modes after VDD/2, too few for a sweep")

    falls = np.flatnonzero(np.diff(sweep) <= 0)
    if falls.size:
        where = falls[0]
        raise MeasureError(f"common mode is not strictly increasing after {sweep[where]:.4g} V")
    low, high = RAIL_MARGIN, vdd - RAIL_MARGIN
    if abs(sweep[0] - low) > END_SLACK or abs(sweep[-1] - high) > END_SLACK:
        raise MeasureError(f"sweep runs {sweep[0]:.4g} V to {sweep[-1]:.4g} V, not {low:.4g} V to {high:.4g} V")
    widest = int(np.argmax(np.diff(sweep)))
    if sweep[widest + 1] - sweep[widest] > MAX_STEP + 1e-9:
        raise MeasureError(f"common-mode step after {sweep[widest]:.4g} V exceeds {MAX_STEP * 1e3:.4g} mV")


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def gain_db_at(freq, gain, at):
    level = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))
    return float(np.interp(math.log(at), np.log(freq), level))


def margin_window(blocks, vcm, vdd):
    vcm = np.asarray(vcm, dtype=float)
    if not len(blocks):
        raise MeasureError("no AC sweep found")
    if len(blocks) != vcm.size:
        raise MeasureError(f"{len(blocks)} AC sweeps but {vcm.size} common-mode values")
    check_grid(blocks)
    check_levels(vcm, vdd)

    # Outside the window the zener is off and the loop may never reach unity
    # gain, so only sweeps above WINDOW_GAIN at WINDOW_FREQ are measured.
    inside, margins = [], []
    for number, ((freq, gain), level) in enumerate(zip(blocks, vcm), 1):
        if gain_db_at(freq, gain, WINDOW_FREQ) <= WINDOW_GAIN:
            continue
        try:
            margins.append(unity_crossing(freq, gain)[1])
        except MeasureError as error:
            raise MeasureError(f"sweep {number} (vcm {level:.4g} V): {error}") from None
        inside.append(level)

    # With no window there is no margin to print, and its row must fail as
    # unmeasured, while VDD/2 is plainly outside the window.
    if not inside:
        return {"window_has_mid": 0.0}

    inside, margins = np.array(inside), np.array(margins)
    weakest = int(np.argmin(margins))
    return {
        "window_pm_deg":   float(margins[weakest]),
        "window_pm_vcm_v": float(inside[weakest]),
        "window_low_v":    float(inside.min()),
        "window_high_v":   float(inside.max()),
        "window_has_mid":  float(abs(inside - vcm[0]).min() < 1e-9),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Least phase margin of the zener loop over the common modes where "
                                                 "it regulates, from zener_loop.txt and zener_loop_cm.txt in "
                                                 "$SIGNOFF_DIR.")
    parser.add_argument("--vdd", type=float, help="supply in V (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        vdd = supply(args.vdd)
        figures = margin_window(*read_zener(signoff_dir()), vdd)
        text = report(figures)
    except MeasureError as error:
        print(f"error: zener_loop: {error}", file=sys.stderr)
        return 1

    print(text)
    if "window_pm_deg" not in figures:
        print(f"zener_loop: the loop gain at {WINDOW_FREQ:.4g} Hz exceeds {WINDOW_GAIN:.4g} dB at no common "
              f"mode, so the zener never regulates and window_pm_deg is left unmeasured", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
