#!/usr/bin/env python3
# ==============================================================================
# thd.py  filter THD from a coherent FFT of the transient
# ==============================================================================

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, read_columns, report, signoff_dir

DATA_FILE          = "thd.dat"
SAMPLES_PER_PERIOD = 1024
MIN_FUNDAMENTAL    = 1e-3      # V peak
MAX_STEP_PERIODS   = 1 / 200   # periods, largest simulator step
LENGTH_SLACK       = 1e-6      # periods


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def harmonic_ratios(time, vout, f0, periods=4, harmonics=9, settle=1.0):
    time, vout = np.asarray(time, dtype=float), np.asarray(vout, dtype=float)
    if time.shape != vout.shape or time.ndim != 1:
        raise MeasureError("time and vout must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vout))):
        raise MeasureError("data holds NaN or Inf")
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasureError(f"tone frequency {f0} Hz is not positive")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a whole number of 1 or more, not {periods}")
    if int(harmonics) != harmonics or not 2 <= harmonics < SAMPLES_PER_PERIOD // 2:
        raise MeasureError(f"harmonics must be a whole number from 2 to {SAMPLES_PER_PERIOD // 2 - 1}, not {harmonics}")
    if not (math.isfinite(settle) and settle >= 0):
        raise MeasureError(f"settle must be 0 or more periods, not {settle}")
    if time.size < 2:
        raise MeasureError(f"{time.size} points, too few for a transient")
    periods, harmonics = int(periods), int(harmonics)

    steps = np.diff(time)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        where = bad[0]
        raise MeasureError(f"time is not strictly increasing at row {where + 2} "
                           f"({time[where]:.9g} s then {time[where + 1]:.9g} s)")

    # record length
    period = 1 / f0
    length = (time[-1] - time[0]) / period
    if length < settle + periods - LENGTH_SLACK:
        raise MeasureError(f"record spans {length:.4g} periods of {f0:.6g} Hz, "
                           f"fewer than {settle:g} to settle and {periods} to analyse")

    # Linear resampling of a coarse transient adds its own distortion, so a step beyond period/200 is refused.
    start = time[-1] - periods * period
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    widest = steps[first:].max()
    if widest > MAX_STEP_PERIODS * period:
        raise MeasureError(f"largest time step {widest * 1e9:.4g} ns in the window exceeds "
                           f"{MAX_STEP_PERIODS * period * 1e9:.4g} ns (period/{round(1 / MAX_STEP_PERIODS)}). "
                           f"Set a maximum step in the transient.")

    # coherent FFT
    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) * (period / SAMPLES_PER_PERIOD)
    spectrum = np.fft.rfft(np.interp(grid, time, vout)) * 2 / count
    amplitude = np.abs(spectrum[periods * np.arange(max(harmonics, 3) + 1)])

    fundamental = amplitude[1]
    if fundamental < MIN_FUNDAMENTAL:
        raise MeasureError(f"fundamental at {f0:.6g} Hz is {fundamental * 1e3:.4g} mV peak, "
                           f"below {MIN_FUNDAMENTAL * 1e3:g} mV, so the tone is absent")

    # amplitude of harmonic k over the fundamental's at index k, and the fundamental in V peak
    return amplitude / fundamental, fundamental


def harmonic_distortion(time, vout, f0, periods=4, harmonics=9, settle=1.0):
    ratio, fundamental = harmonic_ratios(time, vout, f0, periods, harmonics, settle)
    with np.errstate(divide="ignore"):
        return {
            "thd_dbc":  float(10 * np.log10(np.sum(ratio[2:harmonics + 1] ** 2))),
            "h2_dbc":   float(20 * np.log10(ratio[2])),
            "h3_dbc":   float(20 * np.log10(ratio[3])),
            "fund_vpk": float(fundamental),
        }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of the last whole periods of thd.dat in $SIGNOFF_DIR.")
    parser.add_argument("--f0",        type=float, default=20e3, help="tone frequency in Hz (default 20e3)")
    parser.add_argument("--periods",   type=int,   default=4,    help="whole periods analysed at the end (default 4)")
    parser.add_argument("--harmonics", type=int,   default=9,    help="highest harmonic counted (default 9)")
    parser.add_argument("--settle",    type=float, default=1.0,  help="periods skipped at least (default 1)")
    args = parser.parse_args(argv)

    try:
        time, vout = read_columns(signoff_dir() / DATA_FILE, 2).T
        figures = harmonic_distortion(time, vout, args.f0, args.periods, args.harmonics, args.settle)
        text = report(figures)
    except MeasureError as error:
        print(f"error: thd: {error}", file=sys.stderr)
        return 1

    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
