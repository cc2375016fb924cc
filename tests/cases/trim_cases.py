#!/usr/bin/env python3
# ==============================================================================
# trim_cases.py  generates the trim bench's log cases
# ==============================================================================

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

CODES        = range(32)
CORNER_UNITS = 46.5       # units giving 500 kHz at the corner: code 13 is nearest
ROOM_UNITS   = 48.4       # at 27 C: code 14 is nearest
FIXED_UNITS  = 34
VDD          = 1.8

# switch margin: (level, net) -> (conductance, susceptance); the least ratio is 40 on p1_3 at 0.9 V
LEVELS       = [0.1 + 0.1 * step for step in range(16)] + [1.7]
NETS         = [f"p{side}_{bit}" for side in (1, 2) for bit in range(5)]
WORST        = (0.9, "p1_3", 40.0)


def cutoff_hz(code, units):
    return 500e3 * units / (FIXED_UNITS + code)


def search_lines(order=CODES):
    lines = ["Circuit: * trim_search.sp  cutoff of every code, at the corner and at 27 C", ""]
    for label, units in (("corner", CORNER_UNITS), ("room", ROOM_UNITS)):
        for code in order:
            lines.append("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
            lines.append(f"trim_point {label} {code} {cutoff_hz(code, units):.6f} 1.2e-05 {1.2e-05 + 1e-3 * code:.6g}")
    return lines


def switch_lines(order=1):
    lines = ["Circuit: * trim_switch.sp  on-switch conductance against unit susceptance over the swing"]
    points = [(level, net) for level in LEVELS for net in NETS][::order]
    for level, net in points:
        susceptance = 1e-6 * (1 + int(net[-1]))
        ratio = WORST[2] if (round(level, 6), net) == (WORST[0], WORST[1]) else 60.0 + 10 * level
        lines.append(f"switch_point {level:.6g} {net} {ratio * susceptance:.6e} {susceptance:.6e}")
    return lines


def failed_measure(line):
    # ngspice echoes the reference itself when a measure found no event
    words = line.split()
    if words[:3] == ["trim_point", "corner", "7"]:
        words[3] = "$&f3db"
    return " ".join(words)


def cases():
    search = search_lines()
    switch = switch_lines()
    return {
        "trim_known/trim_search.log":   search,
        "trim_reversed/trim_search.log": search_lines(CODES[::-1]),
        "trim_short/trim_search.log":   [line for line in search if not line.startswith("trim_point room 31 ")],
        "trim_garbled/trim_search.log": [failed_measure(line) for line in search],
        "switch_known/trim_switch.log":    switch,
        "switch_reversed/trim_switch.log": switch_lines(-1),
        "switch_short/trim_switch.log":    switch[:-1],
    }


def make(folder=HERE):
    for name, lines in cases().items():
        path = Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    make(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
