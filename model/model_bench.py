#!/usr/bin/env python3
# ==============================================================================
# model_bench.py  model parameters from ngspice, then model figures
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

import dorail_model as model

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import (BIAS_REFERENCE, MeasureError, command_environment, inline_body,   # noqa: E402
                     read_columns, run_deck)
from thd import harmonic_distortion                  # noqa: E402

THD_DECK          = ROOT / "benches" / "thd.sp"
THD_INCLUDE       = ".include $ROOT/design/dorail.spice"
THD_PERIODS       = 4
MISMATCH_DRAWS    = 200
MISMATCH_SEED     = 1
NOISE_SEED        = 2
LONG_PERIODS      = 128
SPECTRUM_TOP_HZ   = 250e3     # Hz, the written long-record spectrum
AMPLITUDE_STEP    = 0.1       # Vpp
AMPLITUDE_MARGIN  = 0.15      # V, tone peak to either rail
AMPLITUDE_POINTS  = (0.4, 0.8)
FREQUENCIES_HZ    = (1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3, 200e3)
FREQUENCY_POINTS  = (5e3, 100e3)
NOISE_SWEEP       = "dec 10 10 10meg"
RAMP_S            = 2e-3
RAMP_HOLD_S       = 0.1e-3
RAMP_STEP_S       = 5e-6


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

NETWORK_DECK = """\
* model_network.sp  R1 R2 C1 C2 of the filter network and its noise
.include {header}
.include {netlist}

* network driven at one port while the others are held, at VDD/2 where the
* trim switches work, with the default code
xnet    vdd 0 in inp out trim0 trim1 trim2 trim3 trim4             dorail_network
vsupply vdd     0       {{vdd}}
vin     in      0       dc {{vdd/2}} ac 0
vinp    inp     0       dc {{vdd/2}} ac 1
vout    out     0       dc {{vdd/2}} ac 0
.include {root}/benches/default_code.sp

* a second copy with inp free for its thermal noise
xquiet  vdd 0 quiet_in quiet_inp quiet_out trim0 trim1 trim2 trim3 trim4 dorail_network
vquiet  quiet_in  0     dc {{vdd/2}} ac 1
vqout   quiet_out 0     dc {{vdd/2}}

* KLU breaks .noise.
.options sparse
.control
set num_threads=1
set appendwrite
ac lin 1 {low:g} {low:g}
let current = -i(vinp)
wrdata network_inp.txt v(xnet.x) current
ac lin 1 {high:g} {high:g}
let current = -i(vinp)
wrdata network_inp.txt v(xnet.x) current
alter @vinp[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 {low:g} {low:g}
let current = -i(vout)
wrdata network_out.txt v(xnet.x) current
ac lin 1 {high:g} {high:g}
let current = -i(vout)
wrdata network_out.txt v(xnet.x) current
alter @vinp[acmag] = 1
ac lin 1 {low:g} {low:g}
let current = -i(vinp)
wrdata network_both.txt v(xnet.x) current
ac lin 1 {high:g} {high:g}
let current = -i(vinp)
wrdata network_both.txt v(xnet.x) current
noise v(quiet_inp) vquiet {noise_sweep}
setplot previous
wrdata network_noise.txt onoise_spectrum
.endc
.end
"""

# The gm bench's circuit. cfb returns to vcommon, which drives inn with inp
# for the common-mode run that reads the input charge.
CHARGE_DECK = """\
* model_charge.sp  gm, loop gain and input capacitance over common mode
.include {header}
.include {netlist}

xbias   vdd 0 ibias pd pdb pbias_tail nbias_tail pbias_casc nbias_casc
+       pbias_fcs nbias_fcs iab                                     dorail_bias
xinput  vdd 0 inp inn nfold_p_in nfold_m_in pfold_p_in pfold_m_in
+       pbias_tail nbias_tail zgate zgate pd                        dorail_input
vnfp    nfold_p_in nfold_p  0
vnfm    nfold_m_in nfold_m  0
vpfp    pfold_p_in pfold_p  0
vpfm    pfold_m_in pfold_m  0
xsum    vdd 0 nfold_p nfold_m pfold_p pfold_m gp gn pbias_casc nbias_casc
+       pbias_fcs nbias_fcs                                         dorail_summing
xout    vdd 0 gp gn out iab pd pdb                                  dorail_classab

{reference}
vin     src     0       dc {{vdd/2}} ac 1
rs      src     inp     1k
lfb     out     inn     1meg
cfb     inn     common  1
vcommon common  0       dc 0 ac 0
xcl     out     0       sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
rl      out     mid     20k
vmid    mid     0       {{vdd/2}}

.control
set num_threads=1
set appendwrite
{steps}
.endc
.end
"""

# ac lin 2 returns only its first point in this ngspice, so three points are
# run and the middle one is dropped.
CHARGE_STEP = """\
alter vin dc = {vcm:.6f}
alter @vcommon[acmag] = 0
ac lin 3 {tone:g} {gm:g}
let vcm_v = real(frequency) * 0 + {vcm:.6f}
let gm_n = real(i(vnfp) - i(vnfm))
let gm_p = real(i(vpfp) - i(vpfm))
let loop_gain = v(out) / v(inp)
wrdata differential.txt vcm_v gm_n gm_p loop_gain
alter @vcommon[acmag] = 1
ac lin 1 {tone:g} {tone:g}
let vcm_v = real(frequency) * 0 + {vcm:.6f}
let admittance = -i(vin) / v(inp)
wrdata common.txt vcm_v admittance
"""

# The ramps are slow against the loop, and the mean of the rising and falling
# passes cancels the lag that remains. A dc sweep would do the same, but under
# the kit's compatibility mode every point restarts with gmin stepping.
FOLLOWER_DECK = """\
* model_follower.sp  follower error over common mode, ramped up and down
.include {header}
.include {netlist}
.include {root}/design/dorail_opamp.spice

xamp    vdd 0 inp out out ibias pd                                  dorail_opamp
xadc    out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
{reference}
vin     inp     0       pwl({ramp})

* microvolt errors need tolerances far below the defaults
.option reltol=1e-7 abstol=1e-15 vntol=1e-10
.control
set num_threads=1
tran {step:g} {stop:g} 0 {step:g}
let error = v(inp) - v(out)
wrdata follower.txt v(inp) error
.endc
.end
"""

# vshift between out and inn moves the output while both inputs stay at VDD/2.
OUTPUT_DECK = """\
* model_output.sp  open-loop output sweep at common mode VDD/2
.include {header}
.include {netlist}
.include {root}/design/dorail_opamp.spice

xamp    vdd 0 inp inn out ibias pd                                  dorail_opamp
vshift  inn     out     pwl({ramp})
xadc    out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
{reference}
vin     inp     0       {{vdd/2}}

.option reltol=1e-7 abstol=1e-15 vntol=1e-10
.control
set num_threads=1
tran {step:g} {stop:g} 0 {step:g}
let vid = v(inp) - v(inn)
let shift = v(inn) - v(out)
wrdata output.txt v(out) vid shift
.endc
.end
"""


NOISE_DECK = """\
* model_noise.sp  op-amp input noise as a follower
.include {header}
.include {netlist}
.include {root}/design/dorail_opamp.spice

xamp    vdd 0 inp out out ibias pd                                  dorail_opamp
xadc    out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
{reference}
vin     inp     0       dc {{vdd/2}} ac 1

* KLU breaks .noise.
.options sparse
.control
set num_threads=1
noise v(out) vin {noise_sweep}
setplot previous
wrdata opamp_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
"""


# The matched devices' operating point over common mode, with the follower's
# ramp. The devices are named in the schematic netlists; Magic extracts
# capacitance only, so the extracted cells hold the same operating point.
DEVICES_DECK = """\
* model_devices.sp  drain current, gm and vbs of the matched devices over common mode
.include {header}
{schematics}
.include {root}/design/dorail_opamp.spice

xamp    vdd 0 inp out out ibias pd                                  dorail_opamp
xadc    out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
{reference}
vin     inp     0       pwl({ramp})

.control
set num_threads=1
save v(inp) {probes}
tran {step:g} {stop:g} 0 {step:g}
wrdata devices.txt v(inp) {probes}
.endc
.end
"""

# Diode-connected copies of each matched device with the kit's mismatch on, each
# fed its device's current with its source-to-body voltage.
COPIES_DECK = """\
* model_copies.sp  {count} mismatch copies of each matched device at its operating point
.include header_mismatch.spice

{copies}
.control
set num_threads=1
set appendwrite
op
{writes}
.endc
.end
"""

# matched device: cell, the output-side instance whose gm carries the share, and its partner
MATCHED_DEVICES = {
    "pair_n":        ("dorail_input",   "XM1",  "XM2"),
    "pair_p":        ("dorail_input",   "XM3",  "XM4"),
    "mirror_bottom": ("dorail_summing", "XM36", "XM35"),
    "mirror_top":    ("dorail_summing", "XM32", "XM31"),
}
OPAMP_CELLS  = ("dorail_bias", "dorail_input", "dorail_summing", "dorail_classab")
WRITE_CHUNK  = 50      # vectors a wrdata line
MISMATCH_OFF = ".param MC_MM_SWITCH=0"


def schematic_netlist(cell):
    path = ROOT / "build" / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"the schematic netlist {path.relative_to(ROOT)} is missing (make netlist)")
    return path


def device_line(cell, instance):
    # an instance of the cell's schematic netlist: its model and parameters
    lines, inside = [], False
    for line in schematic_netlist(cell).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words and words[0].upper() == instance.upper():
            if len(words) < 6:
                raise BenchError(f"{instance} in {cell} is not a four-terminal device: {line}")
            return words[5], line.split(words[5], 1)[1].strip()
    raise BenchError(f"the schematic of {cell} holds no {instance}")


def matched_devices():
    # each device with its partner's size checked, since the share assumes a matched pair
    devices = {}
    for name in model.MATCHED:
        cell, instance, partner = MATCHED_DEVICES[name]
        kind, size = device_line(cell, instance)
        partner_kind, partner_size = device_line(cell, partner)
        if (kind, size) != (partner_kind, partner_size):
            raise BenchError(f"{instance} and {partner} of {cell} differ: {kind} {size} against {partner_kind} {partner_size}")
        if "nfet" not in kind and "pfet" not in kind:
            raise BenchError(f"{instance} of {cell} is a {kind}, not a MOS device")
        devices[name] = (cell, instance, kind, size)
    return devices


def device_probes(devices):
    # the kit's devices are subcircuits around one BSIM4 instance named m<model>
    probes = []
    for cell, instance, kind, _ in devices.values():
        path = {"dorail_input": "xinput", "dorail_summing": "xsum"}[cell]
        probes += [f"@m.xamp.{path}.{instance.lower()}.m{kind}[{value}]" for value in ("id", "gm", "vbs")]
    return " ".join(probes)


def write_copies_deck(folder, header, devices, points, vdd):
    text = Path(header).read_text()
    if MISMATCH_OFF not in text:
        raise BenchError(f"the header holds no line {MISMATCH_OFF!r} to turn the kit's mismatch on")
    (folder / "header_mismatch.spice").write_text(text.replace(MISMATCH_OFF, ".param MC_MM_SWITCH=1"))

    copies, writes = [], []
    for name, (_, instance, kind, size) in devices.items():
        point = points[name]
        bulk = 0.0 if "nfet" in kind else vdd
        copies += [f"* {name}: {instance} at {point.current_a * 1e6:.3f} uA, vbs {point.vbs_v:.4f} V "
                   f"(common mode {point.vcm_v:.3f} V)",
                   f"vb_{name}  b_{name}  0  {bulk:.6f}",
                   f"vs_{name}  s_{name}  0  {bulk - point.vbs_v:.6f}"]
        for index in range(model.MISMATCH_COPIES):
            node = f"d_{name}_{index}"
            feed = f"0 {node}" if "nfet" in kind else f"{node} 0"
            copies += [f"x_{name}_{index} {node} {node} s_{name} b_{name} {kind} {size}",
                       f"i_{name}_{index} {feed} {point.current_a:.6e}"]
        nodes = [f"v(d_{name}_{index})" for index in range(model.MISMATCH_COPIES)]
        for start in range(0, len(nodes), WRITE_CHUNK):
            writes.append(f"wrdata copies_{name}.txt {' '.join(nodes[start:start + WRITE_CHUNK])}")
    (folder / "model_copies.sp").write_text(COPIES_DECK.format(count=model.MISMATCH_COPIES,
                                                                copies="\n".join(copies), writes="\n".join(writes)))
    return "model_copies.sp"


def ramp(low, high):
    # settle, rise, hold, fall
    times = np.cumsum([0, RAMP_HOLD_S, RAMP_S, RAMP_HOLD_S, RAMP_S])
    levels = (low, low, high, high, low)
    return " ".join(f"{time:.6g} {level:.6f}" for time, level in zip(times, levels)), times[-1]


def write_decks(folder, header, netlist, vdd, devices):
    common = {"header": header, "netlist": netlist, "root": ROOT, "reference": BIAS_REFERENCE,
              "noise_sweep": NOISE_SWEEP, "step": RAMP_STEP_S}
    low, high = model.NETWORK_FREQ_HZ
    steps = "".join(CHARGE_STEP.format(vcm=vcm, tone=model.TONE_FREQ_HZ, gm=model.GM_FREQ_HZ)
                    for vcm in model.common_mode_grid_v(vdd))
    follower, stop = ramp(model.RAIL_MARGIN_V, vdd - model.RAIL_MARGIN_V)
    shift = vdd / 2 - model.OUTPUT_DRIVE_V
    output, _ = ramp(-shift, shift)
    decks = {
        "model_network.sp":  NETWORK_DECK.format(low=low, high=high, **common),
        "model_charge.sp":   CHARGE_DECK.format(steps=steps, **common),
        "model_follower.sp": FOLLOWER_DECK.format(ramp=follower, stop=stop, **common),
        "model_output.sp":   OUTPUT_DECK.format(ramp=output, stop=stop, **common),
        "model_noise.sp":    NOISE_DECK.format(**common),
        "model_devices.sp":  DEVICES_DECK.format(ramp=follower, stop=stop, probes=device_probes(devices),
                                                 schematics="\n".join(f".include {schematic_netlist(cell)}"
                                                                      for cell in OPAMP_CELLS), **common),
    }
    for name, text in decks.items():
        (folder / name).write_text(text)
    return list(decks)


def write_thd_deck(folder, header, netlist):
    text = inline_body(THD_DECK.read_text(), ROOT)
    if THD_INCLUDE not in text:
        raise BenchError(f"{THD_DECK.name} no longer holds the line {THD_INCLUDE!r}")
    text = text.replace(THD_INCLUDE, f".include {header}\n.include {netlist}\n.include {ROOT}/design/dorail.spice")
    text = text.replace("$ROOT", str(ROOT))
    (folder / "model_thd.sp").write_text(text)
    return "model_thd.sp"


def clear_outputs(folder):
    for name in ("network_inp.txt", "network_out.txt", "network_both.txt", "network_noise.txt", "differential.txt",
                 "common.txt", "follower.txt", "output.txt", "opamp_noise.txt", "thd.dat", "devices.txt",
                 *(f"copies_{name}.txt" for name in model.MATCHED)):
        (folder / name).unlink(missing_ok=True)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def point_name(value, unit):
    return f"{value:g}".replace(".", "p") + unit


def amplitude_sweep_vpp(vdd):
    top = vdd - 2 * AMPLITUDE_MARGIN
    return AMPLITUDE_STEP * np.arange(1, math.floor(top / AMPLITUDE_STEP + 1e-9) + 1)


def write_table(path, head, rows):
    lines = [",".join(head)] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def check_network_noise(parameters):
    # every poly resistor must make its thermal noise
    expected = model.thermal_density_v2_per_hz(parameters.network, parameters.noise_freq_hz)
    band = (parameters.noise_freq_hz >= model.BAND_HZ[0]) & (parameters.noise_freq_hz <= model.BAND_HZ[1])
    ratio = parameters.network_noise_v2_per_hz[band] / expected[band]
    if np.any(np.abs(ratio - 1) > 0.1):
        raise BenchError(f"network noise at inp is {ratio.min():.3g} to {ratio.max():.3g} times "
                         f"the thermal noise of its resistors")


def model_figures(parameters, folder, vdd):
    figures = {}
    opamp = parameters.opamp

    # specification's tone, all terms and each alone
    tone = model.thd_dbc(parameters)
    figures["thd_dbc"] = tone["thd_dbc"]
    figures["h2_dbc"] = tone["h2_dbc"]
    figures["h3_dbc"] = tone["h3_dbc"]
    for term in model.TERMS:
        figures[f"thd_{term}_dbc"] = model.thd_dbc(parameters, terms=(term,))["thd_dbc"]

    # long record with noise
    record = model.long_record_v(parameters, LONG_PERIODS, NOISE_SEED)
    figures["thd_long_dbc"] = model.harmonics_dbc(record, LONG_PERIODS)["thd_dbc"]
    figures["long_periods"] = LONG_PERIODS
    freq, level = model.spectrum_dbc(record, LONG_PERIODS)
    shown = (freq > 0) & (freq <= SPECTRUM_TOP_HZ)
    write_table(folder / "model_spectrum.csv", ("freq_hz", "level_dbc"), zip(freq[shown], level[shown]))

    # mismatch
    steps = parameters.steps
    for name in model.MATCHED:
        figures[f"step_{name}_mv"] = getattr(steps, f"{name}_v") * 1e3
    figures["split_pct"] = steps.split * 100
    draws = model.mismatch_draws(steps, MISMATCH_DRAWS, MISMATCH_SEED)
    levels = np.array([model.thd_dbc(parameters, draw=draw, periods=1)["thd_dbc"] for draw in draws])
    figures["thd_mismatch_mean_dbc"] = float(levels.mean())
    figures["thd_mismatch_sigma_db"] = float(levels.std(ddof=1))
    figures["thd_mismatch_worst_dbc"] = float(levels.max())
    figures["mismatch_draws"] = MISMATCH_DRAWS

    # amplitude and frequency sweeps, tables for the datasheet
    rows = []
    for amplitude in amplitude_sweep_vpp(vdd):
        result = model.thd_dbc(parameters, amplitude_vpp=amplitude, periods=1)
        rows.append((amplitude, result["thd_dbc"], result["h2_dbc"], result["h3_dbc"]))
    write_table(folder / "model_thd_amplitude.csv", ("amplitude_vpp", "thd_dbc", "h2_dbc", "h3_dbc"), rows)
    for amplitude in AMPLITUDE_POINTS:
        match = [row for row in rows if abs(row[0] - amplitude) < 1e-9]
        if not match:
            raise BenchError(f"the amplitude sweep misses {amplitude} Vpp")
        figures[f"thd_{point_name(amplitude, 'vpp')}_dbc"] = match[0][1]
    figures["thd_full_swing_dbc"] = rows[-1][1]
    figures["full_swing_vpp"] = rows[-1][0]

    rows = []
    for freq in FREQUENCIES_HZ:
        result = model.thd_dbc(parameters, freq_hz=freq, periods=1)
        rows.append((freq, result["thd_dbc"], result["h2_dbc"], result["h3_dbc"]))
    write_table(folder / "model_thd_frequency.csv", ("freq_hz", "thd_dbc", "h2_dbc", "h3_dbc"), rows)
    for freq in FREQUENCY_POINTS:
        figures[f"thd_{point_name(freq / 1e3, 'khz')}_dbc"] = dict((row[0], row[1]) for row in rows)[freq]

    # loop, network and noise
    tone_range = np.linspace(vdd / 2 - model.TONE_VPP / 2, vdd / 2 + model.TONE_VPP / 2, 97)
    figures["loop_gain_tone_db"] = float(opamp.loop_gain_at_tone_db(tone_range).min())
    figures["miller_pf"] = opamp.miller_f * 1e12
    figures["cutoff_khz"] = model.cutoff_hz(parameters) / 1e3
    figures["noise_uvrms"] = model.band_noise_vrms(parameters) * 1e6
    return figures


def transistor_thd_dbc(folder):
    try:
        time, vout = read_columns(folder / "thd.dat", 2).T
        return harmonic_distortion(time, vout, model.TONE_FREQ_HZ, THD_PERIODS, model.HARMONICS)["thd_dbc"]
    except MeasureError as error:
        raise BenchError(f"transistor THD: {error}") from None


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    try:
        folder, header, netlist, vdd, temp = command_environment(also=("SIGNOFF_CORNER",))
        corner = os.environ["SIGNOFF_CORNER"]
        clear_outputs(folder)
        devices = matched_devices()
        decks = write_decks(folder, header, netlist, vdd, devices)
        if corner == "tt":
            decks.append(write_thd_deck(folder, header, netlist))
        for deck in decks:
            run_deck(folder, deck)
        curves = model.read_devices(folder, vdd)
        points = {name: model.copy_point(curves, name, vdd) for name in model.MATCHED}
        run_deck(folder, write_copies_deck(folder, header, devices, points, vdd))

        parameters = model.read_parameters(folder, vdd, temp)
        check_network_noise(parameters)
        figures = model_figures(parameters, folder, vdd)
        if corner == "tt":
            figures["thd_transistor_dbc"] = transistor_thd_dbc(folder)
            figures["thd_error_db"] = abs(figures["thd_dbc"] - figures["thd_transistor_dbc"])
    except (BenchError, MeasureError, model.ModelError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: model: {name} came out as {value}", file=sys.stderr)
            return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
