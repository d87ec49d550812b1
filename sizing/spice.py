"""ngspice runs for the sizing flow."""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import wrdata
from measure.report import MeasureError

from . import SizingError

PARALLEL_RUNS = 2

_FAILURE = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open|too (few|many) parameters for subcircuit|unknown subckt|is not a valid .* line",
    re.IGNORECASE)


def progress(message):
    print(f"sizing: {message}", file=sys.stderr, flush=True)


def failures(log_text):
    return [line.strip() for line in log_text.splitlines() if _FAILURE.search(line)]


def run_decks(jobs):
    """Run [(name, folder, deck text)], two at a time, and return {name: log text}."""
    pending = list(jobs)
    running, logs = [], {}

    # start and reap the runs
    while pending or running:
        while pending and len(running) < PARALLEL_RUNS:
            name, folder, text = pending.pop(0)
            folder = Path(folder)
            folder.mkdir(parents=True, exist_ok=True)
            deck = folder / f"{name}.sp"
            deck.write_text(text)
            log = open(folder / f"{name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       env=os.environ | {"OMP_NUM_THREADS": "1"})
            running.append((name, folder, process, log))
        name, folder, process, log = running.pop(0)
        code = process.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        problems = failures(text)
        if code != 0 or problems:
            for _, _, other, other_log in running:
                other.kill()
                other.wait()
                other_log.close()
            why = problems[0] if problems else f"exit code {code}"
            raise SizingError(f"ngspice run {name} failed: {why} (see {folder / (name + '.log')})")
        logs[name] = text
    return logs


def read_columns(path, expected):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into {name: array}, scale included."""
    try:
        table = wrdata.read(path, min_points=1)
    except MeasureError as error:
        raise SizingError(str(error)) from None
    columns = {table.scale_name.lower(): table.scale}
    columns |= {name.lower(): vector for name, vector in table.vectors.items()}
    missing = [name for name in expected if name.lower() not in columns]
    if missing:
        raise SizingError(f"{Path(path).name} lacks the vectors {', '.join(missing)}")
    return columns


def complex_column(columns, name):
    return columns[f"re_{name}"] + 1j * columns[f"im_{name}"]


def write_complex(file_name, names):
    """Control lines that write the real and imaginary parts of complex vectors."""
    lines = []
    for name in names:
        lines += [f"let re_{name} = real({name})", f"let im_{name} = imag({name})"]
    lines.append(f"wrdata {file_name} " + " ".join(f"re_{name} im_{name}" for name in names))
    return lines
