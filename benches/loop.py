#!/usr/bin/env python3
# ==============================================================================
# loop.py  crossing, phase margin and 20 kHz gain over common mode
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from gm import supply
from measure import MeasureError, read_columns, report, signoff_dir

LOOP_FILE   = "loop.dat"
CM_FILE     = "loopcm.dat"
MIN_POINTS  = 10
START_PHASE = 90.0    # deg, largest phase of T allowed at the first point
TONE_FREQ   = 20e3    # Hz
TONE_SWING  = 0.6     # V, tone peak about VDD/2
END_SLACK   = 1e-3    # V, allowed miss of either end of the tone's range


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def split_blocks(freq, gain):
    freq, gain = np.asarray(freq, dtype=float), np.asarray(gain, dtype=complex)
    starts = np.flatnonzero(np.diff(freq) < 0) + 1
    return list(zip(np.split(freq, starts), np.split(gain, starts)))


def read_loop(folder):
    freq, real, imaginary = read_columns(Path(folder) / LOOP_FILE, 3).T
    vcm = read_columns(Path(folder) / CM_FILE, 2)[:, 1]
    return split_blocks(freq, real + 1j * imaginary), vcm


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def unity_crossing(freq, gain):
    freq, gain = np.asarray(freq, dtype=float), np.asarray(gain, dtype=complex)
    if freq.shape != gain.shape or freq.ndim != 1:
        raise MeasureError("frequency and gain must be vectors of one length")
    if freq.size < MIN_POINTS:
        raise MeasureError(f"{freq.size} points, fewer than {MIN_POINTS}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasureError("data holds NaN or Inf")
    if freq[0] <= 0:
        raise MeasureError(f"frequency {freq[0]:.4g} Hz is not positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not strictly ascending")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.4g} at the first point ({freq[0]:.4g} Hz), not above 1")

    # A T of the wrong sign starts near 180 deg and would pass as a huge margin, so it is refused here.
    phase = np.unwrap(np.angle(gain))
    if abs(math.degrees(phase[0])) >= START_PHASE:
        raise MeasureError(f"T has a phase of {math.degrees(phase[0]):.1f} deg at the first point "
                           f"({freq[0]:.4g} Hz), not near 0 deg, so its sign is probably wrong")

    below = np.flatnonzero(magnitude < 1)
    if not below.size:
        raise MeasureError(f"|T| never falls below 1 up to {freq[-1]:.4g} Hz "
                           f"(last |T| {magnitude[-1]:.4g}), so there is no crossing")

    # log-log interpolation
    upper = below[0]
    lower = upper - 1
    level = [math.log(magnitude[lower]), math.log(magnitude[upper])]
    share = level[0] / (level[0] - level[1])
    log_ugf = math.log(freq[lower]) + share * (math.log(freq[upper]) - math.log(freq[lower]))
    crossing_phase = phase[lower] + share * (phase[upper] - phase[lower])
    return math.exp(log_ugf), 180 + math.degrees(crossing_phase)


def gain_at(freq, gain, target):
    freq, magnitude = np.asarray(freq, dtype=float), np.abs(np.asarray(gain, dtype=complex))
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"the sweep from {freq[0]:.4g} Hz to {freq[-1]:.4g} Hz misses {target:.4g} Hz")
    if np.any(magnitude <= 0):
        raise MeasureError("|T| is zero at some point")
    log_gain = np.interp(math.log(target), np.log(freq), np.log(magnitude))
    return 20 * log_gain / math.log(10)


def tone_range(vcm, vdd):
    low, high = vdd / 2 - TONE_SWING, vdd / 2 + TONE_SWING
    if vcm.min() > low + END_SLACK or vcm.max() < high - END_SLACK:
        raise MeasureError(f"common mode {vcm.min():.4g} V to {vcm.max():.4g} V does not cover "
                           f"the tone's range {low:.4g} V to {high:.4g} V")
    inside = (vcm >= low - END_SLACK) & (vcm <= high + END_SLACK)
    if inside.sum() < 2:
        raise MeasureError(f"{inside.sum()} sweeps inside the tone's range {low:.4g} V to {high:.4g} V, "
                           f"fewer than 2")
    return inside


def spread(values):
    return 100 * (max(values) - min(values)) / min(values)


def tone_gain(blocks, vcm, inside):
    sweeps = [(level, freq, gain) for (freq, gain), level, keep in zip(blocks, vcm, inside) if keep]
    levels = [gain_at(freq, gain, TONE_FREQ) for _, freq, gain in sweeps]
    weakest = int(np.argmin(levels))
    return levels[weakest], sweeps[weakest][0]


def loop_margins(blocks, vcm, vdd):
    vcm = np.asarray(vcm, dtype=float)
    if not len(blocks):
        raise MeasureError("no AC sweep found")
    if len(blocks) != vcm.size:
        raise MeasureError(f"{len(blocks)} AC sweeps but {vcm.size} common-mode values")
    if not np.all(np.isfinite(vcm)):
        raise MeasureError("common-mode values hold NaN or Inf")

    ugf, margin = [], []
    for number, ((freq, gain), level) in enumerate(zip(blocks, vcm), 1):
        try:
            crossing = unity_crossing(freq, gain)
        except MeasureError as error:
            raise MeasureError(f"sweep {number} (vcm {level:.4g} V): {error}") from None
        ugf.append(crossing[0])
        margin.append(crossing[1])

    slowest, weakest = int(np.argmin(ugf)), int(np.argmin(margin))
    inside = tone_range(vcm, vdd)
    tone_ugf = [value for value, keep in zip(ugf, inside) if keep]
    gain_db, gain_vcm = tone_gain(blocks, vcm, inside)
    return {
        "ugf_mhz":             ugf[slowest] / 1e6,
        "pm_deg":              margin[weakest],
        "ugf_vcm_v":           float(vcm[slowest]),
        "pm_vcm_v":            float(vcm[weakest]),
        "ugf_spread_pct":      spread(ugf),
        "ugf_spread_tone_pct": spread(tone_ugf),
        "gain_20k_db":         gain_db,
        "gain_vcm_v":          float(gain_vcm),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Lowest unity-gain frequency and phase margin over common mode, "
                                                 "the crossing's spread over the whole range and over the tone's "
                                                 "range, and the least loop gain at 20 kHz over the tone's range, "
                                                 "from loop.dat and loopcm.dat in $SIGNOFF_DIR.")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        figures = loop_margins(*read_loop(signoff_dir()), supply(args.vdd))
        text = report(figures)
    except MeasureError as error:
        print(f"error: loop: {error}", file=sys.stderr)
        return 1

    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
