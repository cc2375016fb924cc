# ==============================================================================
# measure.py  shared reading and reporting of the post scripts
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_columns(path, count):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != count:
            raise MeasureError(f"{path.name} line {number} has {len(words)} columns, expected {count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not numeric: {line.strip()[:80]!r}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path.name} line {number} holds NaN or Inf")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path.name} holds no data")
    return np.array(rows)


def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


# ------------------------------------------------------------------------------
# Reporting
# ------------------------------------------------------------------------------

def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())


# ------------------------------------------------------------------------------
# Command benches
# ------------------------------------------------------------------------------
# A command bench (model, trim) writes and runs its own decks through the
# header and netlist that signoff hands it.

# The radio's bias reference on a quiet supply of its own, 10 uA into ibias
# through a PMOS mirror, with pd held low.
BIAS_REFERENCE = """\
vdd     vdd     0       {vdd}
vref    vref    0       {vdd}
iref    nref    0       10u
xmr1    nref nref vref vref sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
xmr2    ibias nref vref vref sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2
vpd     pd      0       0
"""

LOG_FAULT = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|singular matrix", re.IGNORECASE)


def command_environment(also=()):
    # the run folder, header, netlist, supply and temperature, with the names
    # in also required to be set as well
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", *also, "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise MeasureError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise MeasureError(f"{name} names no file: {os.environ[name]}")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, temp


# Standard output goes to DECK.log and is returned, standard error to DECK.err,
# because ngspice's notes on standard error can land in the middle of an echoed
# line when both share a file. A non-zero exit or a fault line in either fails.
def run_deck(folder, deck):
    log = folder / (Path(deck).stem + ".log")
    notes = folder / (Path(deck).stem + ".err")
    with open(log, "w") as output, open(notes, "w") as errors:
        try:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=errors)
        except OSError as error:
            raise MeasureError(f"cannot start ngspice: {error.strerror}") from None
    text = log.read_text(errors="replace")
    both = text.splitlines() + notes.read_text(errors="replace").splitlines()
    faults = [line.strip() for line in both if LOG_FAULT.search(line)]
    if done.returncode != 0 or faults:
        detail = faults[0] if faults else f"exit status {done.returncode}"
        raise MeasureError(f"{deck} failed: {detail} (see {log} and {notes.name})")
    return text


# ------------------------------------------------------------------------------
# Deck bodies
# ------------------------------------------------------------------------------
# A deck that signoff runs may include a shared body, which signoff inlines.
# A command bench that writes its own deck from it inlines the body here,
# without the body's .end, so that its line edits reach the body's lines.

def inline_body(text, root):
    for line in text.splitlines(keepends=True):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/benches/"):
            body = Path(words[1].replace("$ROOT", str(root))).read_text()
            kept = "".join(part for part in body.splitlines(keepends=True) if part.strip().lower() != ".end")
            text = text.replace(line, kept)
    return text
