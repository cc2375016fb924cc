#!/usr/bin/env python3
# ==============================================================================
# zener_cases.py  generates the zener loop measurement cases
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

from pole_loops import pole_response

HERE = Path(__file__).resolve().parent

VDD                 = 1.8     # V
STEP                = 0.025   # V
POINTS_PER_DECADE   = 10
LOOP_FILE           = "zener_loop.txt"
CM_FILE             = "zener_loop_cm.txt"

# T(s) = A0 / prod(1 + s / (2 pi f)), as (A0, pole frequencies in Hz)
BLOCKS = {
    "wide":   (25.0, (500e3, 200e6)),
    "tight":  (25.0, (500e3, 15e6)),
    "medium": (25.0, (500e3, 40e6)),
    "weak":   (3.0, (3e3, 4.5e3, 4.5e3)),
    "off":    (1e-4, (1e6,)),
}

# each case as the default block and (low, high, block) spans over it, in V
CASES = {
    "zener_known":   ("off", [(0.55, 1.375, "wide"), (1.2, 1.2, "tight"), (0.525, 0.525, "weak")]),
    "zener_ab":      ("off", [(0.55, 1.375, "wide"), (0.6, 0.6, "tight"), (1.3, 1.3, "medium")]),
    "zener_ba":      ("off", [(0.55, 1.375, "wide"), (0.6, 0.6, "medium"), (1.3, 1.3, "tight")]),
    "zener_outside": ("off", [(0.2, 0.6, "wide"), (0.45, 0.45, "tight")]),
}


def loop_gain(name, freq):
    return pole_response(*BLOCKS[name], freq)


def levels(vdd=VDD):
    count = int(np.ceil((vdd - 0.2) / STEP - 1e-6)) + 1
    sweep = np.minimum(0.1 + STEP * np.arange(count), vdd - 0.1)
    return np.r_[vdd / 2, sweep]


def block_at(name, vcm):
    default, spans = CASES[name]
    chosen = default
    for low, high, block in spans:
        if low - 1e-9 <= vcm <= high + 1e-9:
            chosen = block
    return chosen


def rows(name):
    freq = np.logspace(3, 9, 6 * POINTS_PER_DECADE + 1)
    vcm = levels()
    sweeps = []
    for level in vcm:
        gain = loop_gain(block_at(name, level), freq)
        sweeps.append(np.column_stack([freq, gain.real, gain.imag]))
    return np.vstack(sweeps), vcm


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def table(values):
    return "".join(" ".join(f"{value: .6e}" for value in row) + "\n" for row in values)


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def make(root=HERE):
    root = Path(root)
    for name in CASES:
        data, vcm = rows(name)
        write(root / name, LOOP_FILE, table(data))
        write(root / name, CM_FILE, " ".join(f"{level:.6g}" for level in vcm) + "\n")

    # The last sweep stops after 30 of its 61 points.
    data, vcm = rows("zener_known")
    write(root / "zener_cut", LOOP_FILE, table(data[:-31]))
    write(root / "zener_cut", CM_FILE, " ".join(f"{level:.6g}" for level in vcm) + "\n")


if __name__ == "__main__":
    make(sys.argv[1] if len(sys.argv) > 1 else HERE)
