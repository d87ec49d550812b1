"""Design attempt on a copy of the project"""

import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

from sweeps.breaks import apply_patch, copy_tree
from sweeps.records import RecordError
from sweeps.run import revision, simulate

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/baseband.toml"
FOLDER = "build/attempt"
SAMPLES = 300
CORES = 2
LIMIT_PCT = 4.0
SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")
FIGURE = re.compile(r"^err_pct = (\S+)\s*$", re.M)
ROW = re.compile(r"^row (pm_\w+|cm_outer_loop), .*$", re.M)


def sample_errors(out, samples):
    """The output CM error (%) of every mismatch sample of a cm run, by seed."""
    folder = Path(out) / "spec" / "cm"
    errors = {}
    for path in sorted(folder.glob("tt_sample_*")):
        found = SAMPLE_FOLDER.match(path.name)
        if not found:
            continue
        log = path / "run.log"
        values = FIGURE.findall(log.read_text()) if log.is_file() else []
        if len(values) != 1:
            raise RecordError(f"{log} holds {len(values)} err_pct lines, not one")
        try:
            errors[int(found.group(1))] = float(values[0])
        except ValueError:
            raise RecordError(f"{log}: err_pct {values[0]!r} is not a number") from None
    if len(errors) != samples:
        raise RecordError(f"{folder} holds {len(errors)} samples with a value, not {samples}")
    return errors


def summary(errors, limit=LIMIT_PCT):
    """Lines that give the mean, sigma, worst sample and the count beyond the limit."""
    values = list(errors.values())
    worst = max(errors, key=lambda seed: abs(errors[seed]))
    beyond = sorted(seed for seed, value in errors.items() if abs(value) > limit)
    return [f"samples = {len(values)}",
            f"mean_pct = {statistics.fmean(values):.4g}",
            f"sigma_pct = {statistics.stdev(values):.4g}",
            f"worst_pct = {errors[worst]:.4g}",
            f"worst_seed = {worst}",
            f"beyond = {len(beyond)}",
            f"beyond_seeds = {' '.join(map(str, beyond)) or 'none'}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Apply a design patch to a copy, draw its core, and run the stab "
                                                 "testbench at tt and the cm testbench over mismatch samples.")
    parser.add_argument("patch", type=Path, help="the design patch, for patch -p1")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--cores", type=int, default=CORES, help=f"ngspice runs at once (default {CORES})")
    arguments = parser.parse_args(argv)
    out = ROOT / FOLDER / arguments.patch.stem
    tree = out / "tree"

    try:
        if arguments.samples < 2 or arguments.cores < 1:
            raise RecordError("an attempt needs two samples and one core at least")
        patch = (ROOT / arguments.patch).resolve()
        if not patch.is_file():
            raise RecordError(f"no patch {arguments.patch}")
        commit, changed = revision()

        # patch a copy and draw its core
        print(f"attempt: copying the project to {tree}", flush=True)
        copy_tree(ROOT, tree)
        for line in apply_patch(tree, patch):
            print(f"attempt: {line}", flush=True)
        drawn = subprocess.run([sys.executable, "layout/bb_ota.py", "build/gds/bb_ota.gds"], cwd=tree,
                               capture_output=True, text=True)
        if drawn.returncode != 0:
            raise RecordError(f"the patched core cannot be drawn:\n{drawn.stdout}{drawn.stderr}")

        # margins at tt, then the CM error over the samples
        lines = [f"patch = {arguments.patch}", f"commit = {commit[:12]}" + (" with changes" if changed else "")]
        for bench, options in (("stab", ["--corner", "tt"]), ("cm", ["--samples", str(arguments.samples)])):
            command = ["signoff", "sim", CONFIG, bench, *options, "-j", str(arguments.cores), "--out",
                       str(out / bench)]
            print(f"attempt: {' '.join(command)}", flush=True)
            lines.append(f"command = {' '.join(command)}")
            if simulate(command, out / f"{bench}.log", root=tree) != 0:
                raise RecordError(f"{bench} failed; see {out / bench}.log")
        rows = [match.group(0) for match in ROW.finditer((out / "stab.log").read_text())]
        if not rows:
            raise RecordError(f"the stab run printed no margin rows; see {out / 'stab.log'}")
        lines += rows
        lines += summary(sample_errors(out / "cm", arguments.samples))
    except RecordError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1

    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(f"attempt: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
