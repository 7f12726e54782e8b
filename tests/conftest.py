"""Test helpers"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def ngspice():
    """Run a deck from tests/cases in batch mode inside a folder, failing on any ngspice error."""

    def run(deck, directory):
        deck = CASES / deck
        print(f"running ngspice -b {deck.name} in {directory}")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, capture_output=True, text=True)
        output = result.stdout + result.stderr
        assert result.returncode == 0, output
        assert "error" not in output.lower(), output

    return run


@pytest.fixture
def module():
    """Run one of the package's commands as python3 -m ragsensewake.NAME from the project root."""

    def run(name, *arguments, environment=None):
        command = [sys.executable, "-m", f"ragsensewake.{name}", *map(str, arguments)]
        print("running", " ".join(command))
        merged = dict(os.environ, PYTHONPATH=str(ROOT))
        for key in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            merged.pop(key, None)
        merged.update(environment or {})
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=merged)
        print(result.stdout, result.stderr, sep="")
        return result

    return run


def figures(stdout):
    """Lines 'name = number' of a command's output, each name with its list of values."""
    found = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            found.setdefault(name.strip(), []).append(float(value))
    return found


@pytest.fixture
def parse_figures():
    return figures
