#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py  datasheet curves from the sign-off run folders
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from gm import read_gm                 # noqa: E402
from loop import read_loop             # noqa: E402
from measure import read_columns       # noqa: E402
from thd import harmonic_ratios        # noqa: E402
from trim import cutoff_tables         # noqa: E402

CORNERS   = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SIZE      = (5.6, 3.4)                 # in
DPI       = 110
TONE_HZ   = 20e3
PERIODS   = 4                          # of the transistor run, as the thd bench reads it
HARMONICS = 9


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def gm_over_common_mode(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        vcm, gm_n, gm_p = read_gm(runs / "gm" / corner / "gm.dat")
        axes.plot(vcm, (gm_n + gm_p) * 1e6, label=corner)
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("input-stage gm (uS)")
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=3)
    save(figure, out / "dorail_gm.png")


def loop_at_common_mode_ends(runs, out):
    blocks, vcm = read_loop(runs / "loop" / "tt")
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for index in (0, len(blocks) - 1):
        freq, gain = blocks[index]
        label = f"CM {vcm[index]:.2f} V"
        gain_axes.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
        phase_axes.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), label=label)
    gain_axes.axhline(0, color="grey", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
    save(figure, out / "dorail_loop.png")


def output_noise_density(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        freq, density = read_columns(runs / "noise" / corner / "noise.dat", 2).T
        axes.loglog(freq, density * 1e9, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=3)
    save(figure, out / "dorail_noise.png")


def supply_rejection(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        freq, rejection = read_columns(runs / "psrr" / corner / "psrr.dat", 2).T
        axes.semilogx(freq, rejection, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=3)
    save(figure, out / "dorail_psrr.png")


def cutoff_over_code(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = cutoff_tables((runs / "trim" / corner / "trim_search.log").read_text())["corner"]
        codes = sorted(table)
        axes.plot(codes, [table[code]["f3db_hz"] / 1e3 for code in codes], ".-", label=corner)
    axes.axhspan(485, 515, color="grey", alpha=0.2, linewidth=0)
    axes.set_xlabel("trim code")
    axes.set_ylabel("cutoff (kHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=3)
    save(figure, out / "dorail_trim.png")


def transistor_harmonics_dbc(path):
    time, vout = read_columns(path, 2).T
    ratio, _ = harmonic_ratios(time, vout, TONE_HZ, PERIODS, HARMONICS)
    order = np.arange(2, HARMONICS + 1)
    return order * TONE_HZ, 20 * np.log10(ratio[order])


def thd_spectrum(runs, out):
    model = np.genfromtxt(runs / "model" / "tt" / "model_spectrum.csv", delimiter=",", names=True)
    if model.size == 0:
        raise SystemExit("datasheet_plots: model_spectrum.csv holds no rows")
    freq, level = transistor_harmonics_dbc(runs / "model" / "tt" / "thd.dat")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(model["freq_hz"] / 1e3, model["level_dbc"], linewidth=0.7, label="model, 128 periods with noise")
    axes.plot(freq / 1e3, level, "o", label="transistors, 4 periods, harmonics")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(-140, 5)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "dorail_thd_spectrum.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from sign-off run folders.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff/dorail/spec",
                        help="folder holding BENCH/CORNER run folders of a signoff run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    if not args.runs.is_dir():
        sys.exit(f"datasheet_plots: {args.runs} is not a folder; run signoff run signoff/dorail.toml first")
    gm_over_common_mode(args.runs, args.out)
    loop_at_common_mode_ends(args.runs, args.out)
    output_noise_density(args.runs, args.out)
    supply_rejection(args.runs, args.out)
    cutoff_over_code(args.runs, args.out)
    thd_spectrum(args.runs, args.out)


if __name__ == "__main__":
    main()
