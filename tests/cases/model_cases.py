#!/usr/bin/env python3
# ==============================================================================
# model_cases.py  generates the model's parameter file cases
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

VDD           = 1.8       # V
TEMP          = 27.0      # C
BOLTZMANN     = 1.380649e-23
TONE          = 20e3      # Hz
GM_FREQ       = 1e6       # Hz
NETWORK_FREQ  = (1.0, 1e6)
NOISE_FREQ    = np.logspace(1, 7, 61)

# network of the known case
R1, R2        = 55e3, 56e3
C1, C2, CX    = 8.4e-12, 3.9e-12, 20e-15

# op-amp of the known case
MILLER        = 2e-12     # F
DC_GAIN       = 1e4
OFFSET        = 0.5e-3    # V at VDD/2
OFFSET_SLOPE  = 1e-4      # V/V over common mode
LAG           = 4e-6      # V, ramp lag that the mean must cancel

# matched devices of the known case: gate-referred pair steps, the drain
# current at the end of the tone's range where each pair carries alone, the N
# pair's gm/Id there, and the mirror currents from 20 uA to 47.5 uA
STEPS         = {"pair_n": 1.2e-3, "pair_p": 1.5e-3, "mirror_bottom": 0.7e-3, "mirror_top": 0.9e-3}
COPIES        = 300
COPY_CHUNK    = 50
PAIR_CURRENT  = 27.5e-6   # A
MIRROR_BIAS   = 20e-6     # A
GM_OVER_ID    = 21.0      # 1/V, every device
N_VBS         = -0.6      # V


def common_modes():
    return 0.1 + 0.025 * np.arange(65)


def gm_curves(vcm):
    gm_n = 400e-6 * np.clip((vcm - 0.4) / 0.6, 0, 1)
    gm_p = 400e-6 * np.clip((1.4 - vcm) / 0.6, 0, 1)
    return gm_n, gm_p


def input_capacitance(vcm):
    return 60e-15 + 200e-15 * np.exp(-((vcm - 0.55) / 0.05) ** 2)


# ------------------------------------------------------------------------------
# Writing as ngspice's wrdata does
# ------------------------------------------------------------------------------

def write(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(" " + "  ".join(f"{value:.10e}" for value in row) + " \n" for row in rows))


def network_port(driven, freq, c3=0.0):
    # nodes mid, inp, out with in held; inp, out or both driven at 1 V, C3 from inp to out
    s = 2j * math.pi * freq
    y_mid = 1 / R1 + 1 / R2 + s * (C1 + CX)
    drive = {"inp": (1.0, 0.0), "out": (0.0, 1.0), "both": (1.0, 1.0)}[driven]
    mid = (drive[0] / R2 + s * C1 * drive[1]) / y_mid
    if driven == "out":
        current = s * C1 * (1 - mid) + s * c3
    else:
        current = (1 - mid) / R2 + s * C2 + s * c3 * (drive[0] - drive[1])
    return [freq, mid.real, mid.imag, freq, current.real, current.imag]


def thermal_density(freq):
    s = 2j * math.pi * freq
    z_mid = 1 / (1 / R1 + s * (C1 + CX))
    z_inp = 1 / (s * C2 + 1 / (R2 + z_mid))
    return np.sqrt(4 * BOLTZMANN * (TEMP + 273.15) * z_inp.real)


def ramp_rows(low, high, points=100):
    rise = np.linspace(low, high, points)
    return np.concatenate([[low] * 3, rise, [high] * 3, rise[::-1]]), np.r_[[0] * 3, [1] * points, [0] * 3, [-1] * points]


def device_curves(vcm):
    # id, gm, vbs of each matched device; the P devices' currents come out negative, as ngspice gives them
    pair_n = PAIR_CURRENT * np.clip((vcm - 0.4) / 0.6, 0, 1)
    pair_p = PAIR_CURRENT * np.clip((1.4 - vcm) / 0.6, 0, 1)
    bottom, top = MIRROR_BIAS + pair_p, MIRROR_BIAS + pair_n
    zero = np.zeros_like(vcm)
    return {"pair_n":        (pair_n, GM_OVER_ID * pair_n, zero + N_VBS),
            "pair_p":        (-pair_p, GM_OVER_ID * pair_p, zero),
            "mirror_bottom": (bottom, GM_OVER_ID * bottom, zero),
            "mirror_top":    (-top, GM_OVER_ID * top, zero)}


def copies(step, level):
    # gate voltages whose sample sigma is exactly one copy's, step / sqrt(2)
    normal = np.random.default_rng(7).standard_normal(COPIES)
    normal = (normal - normal.mean()) / normal.std(ddof=1)
    values = level + step / math.sqrt(2) * normal
    return [sum(([0.0, value] for value in values[start:start + COPY_CHUNK]), [])
            for start in range(0, COPIES, COPY_CHUNK)]


def known():
    files = {}
    files["network_inp.txt"] = [network_port("inp", freq) for freq in NETWORK_FREQ]
    files["network_out.txt"] = [network_port("out", freq) for freq in NETWORK_FREQ]
    files["network_both.txt"] = [network_port("both", freq) for freq in NETWORK_FREQ]

    # gm, loop gain and input charge over common mode
    rows, common = [], []
    for vcm, gm_n, gm_p, cin in zip(common_modes(), *gm_curves(common_modes()), input_capacitance(common_modes())):
        for freq in (TONE, (TONE + GM_FREQ) / 2, GM_FREQ):
            gain = 1 / (1 / DC_GAIN + 2j * math.pi * freq * MILLER / (gm_n + gm_p))
            rows.append([freq, vcm, freq, gm_n, freq, gm_p, freq, gain.real, gain.imag])
        common.append([TONE, vcm, TONE, 1e-10, 2 * math.pi * TONE * cin])
    files["differential.txt"] = rows
    files["common.txt"] = common

    # follower error and open-loop output ramps, with a lag of either sign
    sweep, direction = ramp_rows(0.1, VDD - 0.1)
    error = OFFSET + OFFSET_SLOPE * (sweep - VDD / 2) + LAG * direction
    time = np.arange(sweep.size) * 5e-6
    files["follower.txt"] = np.column_stack([time, sweep, time, error])
    output, direction = ramp_rows(VDD - 0.05, 0.05)
    needed = OFFSET + (output - VDD / 2) / DC_GAIN - LAG * direction
    files["output.txt"] = np.column_stack([time, output, time, needed, time, VDD / 2 - output])

    # matched devices over the follower's ramp, and their copies
    sweep, _ = ramp_rows(0.1, VDD - 0.1)
    time = np.arange(sweep.size) * 5e-6
    columns = [time, sweep]
    for values in device_curves(sweep).values():
        for value in values:
            columns += [time, value]
    files["devices.txt"] = np.column_stack(columns)
    for index, (name, step) in enumerate(STEPS.items()):
        files[f"copies_{name}.txt"] = copies(step, 0.5 + 0.1 * index)

    # noise densities
    opamp = 50e-9 * np.sqrt(1 + 1e4 / NOISE_FREQ)
    files["opamp_noise.txt"] = np.column_stack([NOISE_FREQ, opamp, NOISE_FREQ, opamp])
    files["network_noise.txt"] = np.column_stack([NOISE_FREQ, thermal_density(NOISE_FREQ)])
    return files


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def cases():
    files = known()
    short = dict(files, **{"differential.txt": files["differential.txt"][:-3]})
    cut = dict(files, **{"output.txt": files["output.txt"][:len(files["output.txt"]) // 2]})
    return {"model_known": files, "model_short": short, "model_cut": cut}


def make(folder=HERE):
    for case, files in cases().items():
        for name, rows in files.items():
            write(Path(folder) / case / name, rows)


if __name__ == "__main__":
    make(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
