#!/usr/bin/env python3
# ==============================================================================
# make_cases.py  generates the data files of the measurement cases
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

from pole_loops import pole_response

HERE = Path(__file__).resolve().parent

# ------------------------------------------------------------------------------
# gm cases
# ------------------------------------------------------------------------------

GM_STEP = 0.025   # V


def gm_sweep(low, high, step):
    return low + step * np.arange(round((high - low) / step) + 1)


def gm_known():
    vcm = gm_sweep(0.1, 1.7, GM_STEP)
    gm_n = np.interp(vcm, [0.5, 0.9], [0, 110e-6])
    gm_p = np.interp(vcm, [0.1, 0.7, 1.1], [96e-6, 100e-6, 0])
    return vcm, gm_n, gm_p


def gm_rising():
    vcm = gm_sweep(0.1, 1.7, GM_STEP)
    share = (vcm - 0.1) / 1.6
    total = 200e-6 + 30e-6 * share
    return vcm, total * share, total * (1 - share)


def gm_falling():
    vcm, gm_n, gm_p = gm_rising()
    return vcm, gm_n[::-1], gm_p[::-1]


def gm_sign():
    # Points outside 0.1 V to VDD - 0.1 V at 1.62 V carry a large gm that the window must drop.
    vcm = gm_sweep(0.0, 1.6, 0.020)
    inside = (vcm > 0.099) & (vcm < 1.521)
    gm_n = np.where(inside, 300e-6, 1000e-6)
    gm_p = np.where(inside, 100e-6 * (vcm - 0.1) / 1.42, 0)
    return vcm, gm_n, gm_p


def gm_rows(vcm, gm_n, gm_p):
    return np.column_stack([vcm, gm_n, vcm, gm_p])


# ------------------------------------------------------------------------------
# loop cases
# ------------------------------------------------------------------------------

# T(s) = A0 / prod(1 + s / (2 pi f)), as (A0, pole frequencies in Hz)
LOOP_BLOCKS = {
    "slow":     (1e4, (1e3, 30e6)),
    "fast":     (2e4, (1e3, 15e6)),
    "unstable": (1e4, (1e3, 3e6, 3e6)),
    "lean":     (2e3, (1e3, 60e6)),
}

# each block as (name, vcm in V, highest frequency in Hz)
# At VDD = 1.8 V the tone spans 0.3 V to 1.5 V, and the lean blocks outside it
# must not set the 20 kHz gain.
LOOP_CASES = {
    "loop_single":   [("slow", 0.3, 1e9), ("slow", 0.9, 1e9), ("slow", 1.5, 1e9)],
    "loop_ab":       [("slow", 0.3, 1e9), ("fast", 1.5, 1e9)],
    "loop_ba":       [("fast", 1.5, 1e9), ("slow", 0.3, 1e9)],
    "loop_unstable": [("slow", 0.3, 1e9), ("unstable", 0.9, 1e9), ("slow", 1.5, 1e9)],
    "loop_short":    [("slow", 0.3, 1e9), ("fast", 1.5, 1e6)],
    "loop_tone":     [("lean", 0.1, 1e9), ("fast", 0.3, 1e9), ("slow", 0.9, 1e9), ("fast", 1.5, 1e9),
                      ("lean", 1.7, 1e9)],
    "loop_tone_rev": [("lean", 1.7, 1e9), ("fast", 1.5, 1e9), ("slow", 0.9, 1e9), ("fast", 0.3, 1e9),
                      ("lean", 0.1, 1e9)],
}

LOOP_POINTS_PER_DECADE = 20


def loop_gain(name, freq):
    return pole_response(*LOOP_BLOCKS[name], freq)


def loop_rows(blocks):
    sweeps, levels = [], []
    for index, (name, vcm, highest) in enumerate(blocks):
        decades = round(np.log10(highest))
        freq = np.logspace(0, decades, decades * LOOP_POINTS_PER_DECADE + 1)
        gain = loop_gain(name, freq)
        sweeps.append(np.column_stack([freq, gain.real, gain.imag]))
        levels.append([index, vcm])
    return np.vstack(sweeps), np.array(levels, dtype=float)


# ------------------------------------------------------------------------------
# thd cases
# ------------------------------------------------------------------------------

THD_F0      = 20e3             # Hz
THD_DC      = 0.9              # V
THD_PEAK    = 0.6              # V
THD_PERIODS = 5                # periods in the record
THD_STEPS   = (50e-9, 200e-9)  # s, range of the random time steps
THD_SEED    = 1
THD_BURST   = 0.1              # V, second harmonic in the settling period

# harmonic number: level in dBc. The tenth lies above --harmonics 9 and must stay out of the sum.
THD_TONES = {
    "thd_known":   {2: -60, 3: -66, 9: -70, 10: -50},
    "thd_swapped": {2: -66, 3: -60, 9: -70, 10: -50},
}


def thd_time(periods):
    end = periods / THD_F0
    steps = np.random.default_rng(THD_SEED).uniform(*THD_STEPS, size=int(end / THD_STEPS[0]) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < end - 1e-9], end)


def thd_wave(time, levels, burst=0.0):
    angle = 2 * np.pi * THD_F0 * time
    wave = THD_DC + THD_PEAK * np.sin(angle + 0.3)
    for harmonic, level in levels.items():
        wave += THD_PEAK * 10 ** (level / 20) * np.sin(harmonic * angle + 0.7 * harmonic)

    # The burst fills the first period only and ends at a zero of its sine, so the wave stays continuous.
    return wave + np.where(angle < 2 * np.pi, burst * np.sin(2 * angle), 0)


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def lines(rows):
    return [" ".join(f"{value: .9e}" for value in row) for row in rows]


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def table(rows):
    return "".join(line + "\n" for line in lines(rows))


def make(root=HERE):
    root = Path(root)

    for name, curve in [("gm_known", gm_known), ("gm_rising", gm_rising), ("gm_falling", gm_falling),
                        ("gm_sign", gm_sign)]:
        write(root / name, "gm.dat", table(gm_rows(*curve())))
    known = gm_rows(*gm_known())
    write(root / "gm_short", "gm.dat", table(known[:-3]))

    # The last row keeps two of its four columns and loses its newline, as when a writer stops mid-line.
    cut = lines(known)
    cut[-1] = " ".join(cut[-1].split()[:2])
    write(root / "gm_cut", "gm.dat", "\n".join(cut))

    for name, blocks in LOOP_CASES.items():
        sweeps, levels = loop_rows(blocks)
        write(root / name, "loop.dat", table(sweeps))
        write(root / name, "loopcm.dat", table(levels))

    time = thd_time(THD_PERIODS)
    for name, levels in THD_TONES.items():
        write(root / name, "thd.dat", table(np.column_stack([time, thd_wave(time, levels)])))
    write(root / "thd_settling", "thd.dat",
          table(np.column_stack([time, thd_wave(time, THD_TONES["thd_known"], burst=THD_BURST)])))
    short = thd_time(THD_PERIODS - 0.5)
    write(root / "thd_short", "thd.dat", table(np.column_stack([short, thd_wave(short, THD_TONES["thd_known"])])))


if __name__ == "__main__":
    make(sys.argv[1] if len(sys.argv) > 1 else HERE)
