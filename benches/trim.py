#!/usr/bin/env python3
# ==============================================================================
# trim.py  cutoff trim search, switch margin and trimmed THD
# ==============================================================================

import math
import re
import sys
from pathlib import Path

from measure import BIAS_REFERENCE, MeasureError, command_environment, inline_body, read_columns, report, run_deck
from thd import harmonic_distortion

ROOT         = Path(__file__).resolve().parents[1]
DEFAULT_CODE = ROOT / "benches" / "default_code.sp"
THD_DECK     = ROOT / "benches" / "thd.sp"

BITS          = 5
TARGET_HZ     = 500e3
ROOM_C        = 27.0
UNIT_FREQ_HZ  = 500e3    # reactance of the units in the switch margin
SWING_STEP_V  = 0.1      # switch margin from 0.1 V to VDD - 0.1 V
SWING_MARGIN  = 0.1
LEAD_IN_S     = 50e-6    # quiet input before the tone
TONE_HZ       = 20e3
TONE_PERIODS  = 6        # after the lead-in; the last four are analysed
THD_PERIODS   = 4
HARMONICS     = 9


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

TRIM_SOURCES = "".join(f"vtrim{bit}  trim{bit}   0       0\n" for bit in range(BITS))

SEARCH_DECK = """\
* trim_search.sp  cutoff of every code, at the corner and at 27 C
.include {header}
.include {netlist}
.include {root}/design/dorail.spice

xdut    vdd 0 in out ibias pd trim0 trim1 trim2 trim3 trim4         dorail
xadc    out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
{reference}{trims}vin     src     0       dc {{vdd/2}} ac 1
rs      src     in      1k

.control
set num_threads=1
save out
{steps}.endc
.end
"""

# The sweep is the filter bench's, so the default code's cutoff here equals
# the cutoff row's.
SEARCH_STEP = """\
{alters}ac dec 50 1k 100meg
let gain_db = db(v(out))
meas ac g0_db find gain_db at=1k
meas ac top_db max gain_db
let level = g0_db - 3
meas ac f3db find frequency when gain_db=level fall=1
echo trim_point {label} {code} $&f3db $&g0_db $&top_db
destroy all
"""

# Every plate net is driven at 500 kHz with x, out, in and inp held, so the
# admittance into a plate is its switch's conductance plus the unit's
# susceptance. The hold switches are off with every bit on.
SWITCH_DECK = """\
* trim_switch.sp  on-switch conductance against unit susceptance over the swing
.include {header}
.include {netlist}

xnet    vdd 0 in inp out trim0 trim1 trim2 trim3 trim4             dorail_network
vdd     vdd     0       {{vdd}}
{trims}vin     in      0       dc {{vdd/2}}
vinp    inp     0       dc {{vdd/2}}
vout    out     0       dc {{vdd/2}} ac 0
vx      xnet.x  0       dc {{vdd/2}} ac 0
{plates}
.control
set num_threads=1
{steps}.endc
.end
"""

# ac lin 2 returns only its first point in this ngspice, so three are run.
SWITCH_STEP = """\
{alters}ac lin 3 {freq:g} {freq_top:g}
{reads}destroy all
"""


def code_bits(code):
    if not (isinstance(code, int) and 0 <= code < 2 ** BITS):
        raise BenchError(f"code {code!r} is not a whole number from 0 to {2 ** BITS - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def trim_alters(code, vdd):
    return "".join(f"alter vtrim{bit} dc = {level * vdd:.6g}\n" for bit, level in enumerate(code_bits(code)))


def search_deck(header, netlist, vdd, temp):
    steps = []
    for label, temp_c in (("corner", temp), ("room", ROOM_C)):
        steps.append(f"option temp={temp_c:g}\n")
        for code in range(2 ** BITS):
            steps.append(SEARCH_STEP.format(alters=trim_alters(code, vdd), label=label, code=code))
    return SEARCH_DECK.format(header=header, netlist=netlist, root=ROOT, reference=BIAS_REFERENCE,
                              trims=TRIM_SOURCES, steps="".join(steps))


def plate_nets():
    return [f"p{side}_{bit}" for side in (1, 2) for bit in range(BITS)]


def swing_levels(vdd):
    count = math.floor((vdd - 2 * SWING_MARGIN) / SWING_STEP_V + 1e-9)
    levels = [SWING_MARGIN + SWING_STEP_V * step for step in range(count + 1)]
    if vdd - SWING_MARGIN - levels[-1] > 1e-9:
        levels.append(vdd - SWING_MARGIN)
    return levels


def switch_deck(header, netlist, vdd):
    trims = "".join(f"vtrim{bit}  trim{bit}   0       {{vdd}}\n" for bit in range(BITS))

    # C1's plates follow the swing with out; C2's sit at vss through their switches
    plates = "".join(f"v{net}  xnet.{net}  0  dc {'{vdd/2}' if net.startswith('p1') else 0} ac 1\n"
                     for net in plate_nets())
    steps = []
    for level in swing_levels(vdd):
        held = ["vin", "vinp", "vout", "vx"] + [f"v{net}" for net in plate_nets() if net.startswith("p1")]
        alters = "".join(f"alter {source} dc = {level:.6g}\n" for source in held)
        reads = "".join(f"let conductance = real(-i(v{net})[0])\n"
                        f"let susceptance = imag(-i(v{net})[0])\n"
                        f"echo switch_point {level:.6g} {net} $&conductance $&susceptance\n"
                        for net in plate_nets())
        steps.append(SWITCH_STEP.format(alters=alters, freq=UNIT_FREQ_HZ, freq_top=UNIT_FREQ_HZ * 1.02,
                                        reads=reads))
    return SWITCH_DECK.format(header=header, netlist=netlist, trims=trims, plates=plates, steps="".join(steps))


def thd_deck(header, netlist, code, vdd):
    text = inline_body(THD_DECK.read_text(), ROOT)
    include = ".include $ROOT/design/dorail.spice\n"
    tied = ".include $ROOT/benches/default_code.sp\n"
    tone = "vin     src     0       sin({vdd/2} 0.6 20k)\n"
    analysis = "tran 125n 300u 0 125n\n"
    for line in (include, tied, tone, analysis):
        if line not in text:
            raise BenchError(f"{THD_DECK.name} no longer holds the line {line.strip()!r}")

    sources = "".join(f"vtrim{bit}  trim{bit}   0       {level * vdd:.6g}\n"
                      for bit, level in enumerate(code_bits(code)))
    stop = LEAD_IN_S + TONE_PERIODS / TONE_HZ
    text = text.replace(include, f".include {header}\n.include {netlist}\n.include {ROOT}/design/dorail.spice\n")
    text = text.replace(tied, sources)
    text = text.replace(tone, f"vin     src     0       sin({{vdd/2}} 0.6 20k {LEAD_IN_S:g})\n")
    text = text.replace(analysis, f"tran 125n {stop:g} 0 125n\n")
    return text


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def read_default_code(path=DEFAULT_CODE):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("vtrim"):
            continue
        match = re.fullmatch(r"vtrim(\d)", words[0].lower())
        if not match or len(words) != 4 or words[1] != f"trim{match.group(1)}" or words[2] != "0":
            raise BenchError(f"{Path(path).name}: cannot read {line.strip()!r}")
        if words[3] not in ("0", "{vdd}"):
            raise BenchError(f"{Path(path).name}: trim{match.group(1)} is tied to {words[3]}, not 0 or {{vdd}}")
        levels[int(match.group(1))] = 1 if words[3] == "{vdd}" else 0
    if sorted(levels) != list(range(BITS)):
        raise BenchError(f"{Path(path).name} ties bits {sorted(levels)}, not 0 to {BITS - 1}")
    return sum(level << bit for bit, level in levels.items())


def read_points(log_text, tag, fields):
    # every line that starts with the tag must carry its fields as numbers
    points = []
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 1 + len(fields):
            raise BenchError(f"{tag} line has {len(words) - 1} fields, expected {len(fields)}: {line.strip()!r}")
        values = {}
        for field, word in zip(fields, words[1:]):
            kind, name = field
            try:
                value = float(word) if kind is float else word
            except ValueError:
                raise BenchError(f"{tag} line has {name} {word!r}, not a number: {line.strip()!r}") from None
            if kind is float and not math.isfinite(value):
                raise BenchError(f"{tag} line has {name} {word}: {line.strip()!r}")
            values[name] = value
        points.append(values)
    return points


def cutoff_tables(log_text):
    fields = ((str, "label"), (float, "code"), (float, "f3db_hz"), (float, "g0_db"), (float, "top_db"))
    tables = {"corner": {}, "room": {}}
    for point in read_points(log_text, "trim_point", fields):
        label, code = point["label"], point["code"]
        if label not in tables or code != int(code):
            raise BenchError(f"trim_point of unknown run {label!r} or code {code:g}")
        if int(code) in tables[label]:
            raise BenchError(f"trim_point {label} {int(code)} appears twice")
        tables[label][int(code)] = point
    for label, table in tables.items():
        missing = sorted(set(range(2 ** BITS)) - set(table))
        if missing:
            raise BenchError(f"the {label} search has no cutoff for codes {missing}")
    return tables


def nearest_code(table, target_hz=TARGET_HZ):
    # ties go to the lower code, so the pick does not depend on the table's order
    if not table:
        raise BenchError("no codes to choose from")
    return min(sorted(table), key=lambda code: abs(table[code]["f3db_hz"] - target_hz))


def switch_margin(log_text, levels, nets):
    fields = ((float, "level"), (str, "net"), (float, "conductance"), (float, "susceptance"))
    points = read_points(log_text, "switch_point", fields)
    seen = {(round(point["level"], 6), point["net"]) for point in points}
    wanted = {(round(level, 6), net) for level in levels for net in nets}
    if seen != wanted or len(points) != len(wanted):
        missing = sorted(wanted - seen)
        raise BenchError(f"switch margin lacks {len(missing)} points, such as {missing[:3]}, "
                         f"or holds {len(points) - len(wanted & seen)} of its own")

    # reactance over resistance is conductance over susceptance
    worst = None
    for point in points:
        if point["susceptance"] <= 0 or point["conductance"] <= 0:
            raise BenchError(f"plate {point['net']} at {point['level']:g} V gives conductance "
                             f"{point['conductance']:.4g} S and susceptance {point['susceptance']:.4g} S; "
                             f"a switched unit needs both positive")
        ratio = point["conductance"] / point["susceptance"]
        if worst is None or ratio < worst[0]:
            worst = (ratio, point["level"], point["net"])
    return worst


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    try:
        folder, header, netlist, vdd, temp = command_environment()
        for name in ("trim_search.sp", "trim_switch.sp", "trim_thd.sp", "thd.dat"):
            (folder / name).unlink(missing_ok=True)
        default = read_default_code()

        # search at the corner and at 27 C
        (folder / "trim_search.sp").write_text(search_deck(header, netlist, vdd, temp))
        tables = cutoff_tables(run_deck(folder, "trim_search.sp"))
        code = nearest_code(tables["corner"])
        held = nearest_code(tables["room"])
        found = tables["corner"][code]

        # switch margin over the swing
        (folder / "trim_switch.sp").write_text(switch_deck(header, netlist, vdd))
        margin, level, net = switch_margin(run_deck(folder, "trim_switch.sp"), swing_levels(vdd), plate_nets())

        # tone at the found code after a quiet lead-in
        (folder / "trim_thd.sp").write_text(thd_deck(header, netlist, code, vdd))
        run_deck(folder, "trim_thd.sp")
        time, vout = read_columns(folder / "thd.dat", 2).T
        tone = harmonic_distortion(time, vout, TONE_HZ, THD_PERIODS, HARMONICS)

        figures = {
            "code":               code,
            "cutoff_khz":         found["f3db_hz"] / 1e3,
            "default_cutoff_khz": tables["corner"][default]["f3db_hz"] / 1e3,
            "peaking_db":         found["top_db"] - found["g0_db"],
            "held_code":          held,
            "held_cutoff_khz":    tables["corner"][held]["f3db_hz"] / 1e3,
            "switch_margin":      margin,
            "switch_margin_v":    level,
            "thd_dbc":            tone["thd_dbc"],
            "h2_dbc":             tone["h2_dbc"],
            "h3_dbc":             tone["h3_dbc"],
        }
        text = report(figures)
    except (BenchError, MeasureError) as error:
        print(f"error: trim: {error}", file=sys.stderr)
        return 1

    print(f"trim: switch margin least on {net}", file=sys.stderr)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
