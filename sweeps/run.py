"""Long simulation records"""

import argparse
import json
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/baseband.toml"
CROSSINGS = "sweeps/crossings.toml"
CROSSING_BENCHES = ("cm", "tbus", "startup", "ac", "stab")
SAMPLES = 300

# The specification judges the offset on the schematic. Note that the extracted core lists every finger of a
# kit cell as its own transistor, which draws its own mismatch, so only the CM record runs on the extraction.
MISMATCH_RUNS = (("offset", ["--schematic"]), ("cm", []))

# The machine is often shared, so signoff hands out two cores unless told otherwise, and each ngspice run takes one.
CORES = 2

# what a run's figures depend on, for the record of uncommitted changes
SOURCES = ("cells", "benches", "layout", "measure", "rtl", "signoff", "sizing", "sweeps", "Makefile")


class RecordError(Exception):
    pass


def crossing_corners(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    names = [entry.get("name") for entry in config.get("corner", [])]
    if not names or not all(isinstance(name, str) and name for name in names):
        raise RecordError(f"{path} defines no named [[corner]]")
    if len(set(names)) != len(names):
        raise RecordError(f"{path} names a corner twice")
    return names


def planned_runs(record, root=ROOT, cores=CORES):
    if cores < 1:
        raise RecordError(f"a record needs at least one core, not {cores}")
    if record == "mismatch":
        return [{"name": bench, "samples": SAMPLES,
                 "command": ["signoff", "sim", CONFIG, bench, "--samples", str(SAMPLES), *options, "-j", str(cores),
                             "--out", f"build/mismatch/{bench}"]}
                for bench, options in MISMATCH_RUNS]
    if record == "crossings":
        return [{"name": corner, "samples": 0,
                 "command": ["signoff", "sim", CROSSINGS, *CROSSING_BENCHES, "--corner", corner, "-j", str(cores),
                             "--out", f"build/crossings/{corner}"]}
                for corner in crossing_corners(root / CROSSINGS)]
    raise RecordError(f"unknown record {record!r}: choose mismatch or crossings")


def git(root, *arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"git did not start: {error}") from None
    if done.returncode != 0:
        raise RecordError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout


def revision(root=ROOT):
    commit = git(root, "rev-parse", "HEAD").strip()
    status = git(root, "status", "--porcelain", "--untracked-files=all", "--", *SOURCES)
    return commit, sorted(line[3:] for line in status.splitlines() if line.strip())


def simulate(command, log, root=ROOT):
    """Run one signoff command, copying its output to the log and the screen, and return its exit code."""
    try:
        process = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise RecordError(f"{command[0]} did not start: {error}") from None
    with open(log, "w") as stream:
        for line in process.stdout:
            stream.write(line)
            print(f"    {line}", end="", flush=True)
    return process.wait()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a long record outside CI and keep its outputs under build/.")
    parser.add_argument("record", choices=("mismatch", "crossings"))
    parser.add_argument("--cores", type=int, default=CORES, help=f"ngspice runs at once (default {CORES})")
    arguments = parser.parse_args(argv)
    folder = ROOT / "build" / arguments.record

    try:
        runs = planned_runs(arguments.record, cores=arguments.cores)
        commit, changed = revision()
    except RecordError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1

    # start from an empty folder
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    record = {"record": arguments.record, "commit": commit, "changed": changed, "runs": []}
    print(f"{arguments.record}: {len(runs)} runs at commit {commit[:12]}"
          + (f", with uncommitted changes in {', '.join(changed)}" if changed else ""), flush=True)

    # run each command in turn, so that no more than the given cores run simulations at once
    for number, run in enumerate(runs, 1):
        command_text = shlex.join(run["command"])
        print(f"{arguments.record}: run {number} of {len(runs)}: {command_text}", flush=True)
        log = folder / f"{run['name']}.log"
        start = time.monotonic()
        try:
            code = simulate(run["command"], log)
        except RecordError as error:
            print(f"ERROR: {error}", file=sys.stderr)
            return 1
        seconds = round(time.monotonic() - start, 1)
        record["runs"].append({"name": run["name"], "command": command_text, "samples": run["samples"],
                               "exit": code, "seconds": seconds, "log": log.name, "out": run["name"]})
        (folder / "run.json").write_text(json.dumps(record, indent=2) + "\n")
        print(f"{arguments.record}: run {number} of {len(runs)} ended with exit {code} after {seconds:.0f} s", flush=True)

        # Exit 1 means a missed row or a failed simulation, which the record keeps; anything else is a broken setup.
        if code not in (0, 1):
            print(f"ERROR: signoff exited with {code}; see {log.relative_to(ROOT)}", file=sys.stderr)
            return 1

    total = sum(run["seconds"] for run in record["runs"])
    print(f"{arguments.record}: all {len(runs)} runs recorded in {folder.relative_to(ROOT)} ({total / 60:.1f} min)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
