# ==============================================================================
# conftest.py  paths and bench runner for the measurement tests
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path[:0] = [str(ROOT / "benches"), str(CASES)]

FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

class Bench:
    """Runs benches/NAME.py as signoff does, from the project root with SIGNOFF_DIR set."""

    def __init__(self, name):
        self.script = ROOT / "benches" / f"{name}.py"

    def start(self, folder, *args, vdd=None):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        if vdd is not None:
            environment["SIGNOFF_VDD"] = str(vdd)
        return subprocess.run([sys.executable, str(self.script), *map(str, args)], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=120)

    def figures(self, folder, *args, vdd=None):
        done = self.start(folder, *args, vdd=vdd)
        assert done.returncode == 0, done.stderr
        assert done.stderr == ""
        found = {}
        for line in done.stdout.splitlines():
            match = FIGURE.match(line)
            assert match, f"unparsable output line {line!r}"
            found[match[1]] = float(match[2])
        return found

    def refuses(self, folder, *args, vdd=None):
        done = self.start(folder, *args, vdd=vdd)
        assert done.returncode != 0
        assert done.stdout.strip() == "", "a failed run must print no figure"
        assert done.stderr.startswith("error: ")
        return done.stderr


@pytest.fixture
def bench():
    return Bench


@pytest.fixture
def case():
    return lambda name: CASES / name
