"""Shared helpers for the measurement tests."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$")

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@dataclass
class Outcome:
    code: int
    lines: list
    figures: dict
    errors: list
    notes: list


def run_module(module, *arguments, run_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if run_dir is not None:
        environment["SIGNOFF_DIR"] = str(run_dir)
    process = subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                             env=environment, capture_output=True, text=True)
    lines = process.stdout.splitlines()
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    print(f"{module} {' '.join(map(str, arguments))}: exit {process.returncode}")
    print(process.stdout + process.stderr)
    return Outcome(process.returncode, lines, figures,
                   [line for line in lines if line.startswith("ERROR:")],
                   [line for line in lines if line.startswith("note:")])


@pytest.fixture
def run_script():
    return run_module
