# ==============================================================================
# measure.py  shared reading and reporting of the post scripts
# ==============================================================================

import math
import os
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
