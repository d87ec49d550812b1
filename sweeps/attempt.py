"""Design attempt on a copy of the project"""

import argparse
import math
import os
import re
import shlex
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from sizing import SizingError
from sizing.netlist import POSITIONS, channel_lines, channel_view, read_load, read_ota
from sweeps.breaks import ROWS, apply_patch, copy_tree, per_case
from sweeps.records import RecordError, number, parse_rows, read_log
from sweeps.run import git, simulate

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/baseband.toml"
FOLDER = "build/attempt"
ADOPTED = "adopted"
SAMPLES = 300
CORES = 2
STAGE_CELLS = ("cells/bb_stage1.spice", "cells/bb_stage2.spice", "cells/bb_ota.spice")
STAB_CORNERS = ("tt", "slow", "fast")
LEAVES = ("bb_ota", "bb_network", "bb_vref", "bb_testbus", "bb_testdec")
KIT_PCELL_LEAVES = ("bb_network", "bb_vref", "bb_testbus")
MARGINS = ("pm_dm_deg", "pm_cm1_deg", "pm_cm2_deg")
PEAK = "cm_outer_peak_db"

# output CM under mismatch, as the sizing procedure judges it
LIMIT_PCT = 4.0
CM_SIGMAS = 4.0

# the func tone, 400 mVppd at the output within 2%
TONE_VPPD = 0.4
TONE_TOLERANCE = 0.02

SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")
ROW = re.compile(r"^row (pm_\w+|cm_outer_loop), .*$", re.M)


def figure(log, name):
    """The one value that a log prints as 'name = number'."""
    text = read_log(log)
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise RecordError(f"{log} prints no {name}")
    if len(lines) > 1:
        raise RecordError(f"{log} prints {name} {len(lines)} times")
    found = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\S+)", lines[0])
    if not found:
        raise RecordError(f"{log}: cannot read the line {lines[0]!r}")
    return number(found[1], f"{log}: {name}")


def only_run(out, bench):
    """The folder of the single run of a bench in a signoff output folder."""
    folder = Path(out) / "spec" / bench
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if len(runs) != 1:
        raise RecordError(f"{folder} holds {len(runs)} runs, not one")
    return runs[0]


def check_run(name, code, log):
    """The rows that a signoff sim run printed. A row that was not measured means a failed simulation, and exit 1
    must come from a missed row."""
    rows = parse_rows(read_log(log), log)
    failed = [row for row in rows.values() if not row.measured]
    if failed:
        faults = "; ".join(f"{row.name}: {row.fault}" for row in failed)
        raise RecordError(f"{name}: a simulation failed ({faults}); see {log}")
    if code == 0 or (code == 1 and missed(rows)):
        return rows
    raise RecordError(f"{name}: signoff sim ended with exit {code}" + ("" if code != 1 else " and no missed row")
                      + f"; see {log}")


def missed(rows):
    return [f"{row.name} at {row.where}" for row in rows.values() if "missed" in row.status.split()]


def counts(tree):
    """Summary lines with the units of every position of each stage and the side of the output load."""
    tree = Path(tree)
    try:
        stage1, stage2, _ = read_ota("".join((tree / name).read_text() + "\n" for name in STAGE_CELLS))
        width, length = read_load(channel_lines(channel_view(tree))[2])
    except (OSError, SizingError) as error:
        raise RecordError(f"cannot read the counts of {tree}: {error}") from None
    if not math.isclose(width, length, rel_tol=1e-9):
        raise RecordError(f"the output load is {width * 1e6:g} um by {length * 1e6:g} um, not square")
    lines = [f"count_{label}_{position} = {stage.units(position)}"
             for label, stage in (("s1", stage1), ("s2", stage2)) for position in POSITIONS]
    return lines + [f"load_side_um = {width * 1e6:.6g}"]


def draw_leaves(tree, log):
    """Every leaf of the copy drawn from its own cells, since a patch can change the core or the network."""
    kit_python = os.environ.get("PYTHON_EXE", "")
    if not kit_python:
        raise RecordError("PYTHON_EXE is not set; the network, divider and test bus are drawn with its klayout module")
    text = ""
    for leaf in LEAVES:
        python = kit_python if leaf in KIT_PCELL_LEAVES else sys.executable
        drawn = subprocess.run([python, f"layout/{leaf}.py", f"build/gds/{leaf}.gds"], cwd=tree,
                               capture_output=True, text=True)
        text += drawn.stdout + drawn.stderr
        Path(log).write_text(text)
        if drawn.returncode != 0:
            raise RecordError(f"{leaf} cannot be drawn:\n{drawn.stdout}{drawn.stderr}")


def first_level(gain_db):
    """Differential source peak (V) that gives 400 mVppd out at a small-signal gain."""
    return TONE_VPPD / 2 / 10 ** (gain_db / 20)


def next_level(peak, vout_vppd):
    """Source peak scaled by the output swing that the last run gave."""
    if not vout_vppd > 0:
        raise RecordError(f"the func run gave {vout_vppd} Vppd, so its level cannot be scaled")
    return peak * TONE_VPPD / vout_vppd


def check_level(vout_vppd, source):
    if abs(vout_vppd / TONE_VPPD - 1) > TONE_TOLERANCE:
        raise RecordError(f"{source}: the rescaled tone gives {vout_vppd * 1e3:.1f} mVppd, more than "
                          f"{TONE_TOLERANCE:.0%} from {TONE_VPPD * 1e3:.0f} mVppd")


def stab_figures(out, corners):
    """{corner: {figure: {case: value}}} from the stab post script's log at each corner."""
    values, lacking = {}, []
    for corner in corners:
        cases = per_case(out, corner)
        values[corner] = {name: cases[row] for row, name, _ in ROWS}
        lacking += [f"{name} in case {case} at {corner}" for name, found in values[corner].items()
                    for case, value in found.items() if value is None]
    if lacking:
        raise RecordError(f"the stab post script gave no {', '.join(lacking)}")
    return values


def extreme(values, names, largest=False):
    """(value, figure, corner, case) of the smallest of the named figures, or the largest."""
    found = [(value, name, corner, case) for corner, figures in values.items() for name in names
             for case, value in figures[name].items()]
    return (max if largest else min)(found, key=lambda item: item[0])


def stab_lines(values):
    """The thinnest phase margin and the highest outer CM peak, with where they occur."""
    margin, loop, margin_corner, margin_case = extreme(values, MARGINS)
    peak, _, peak_corner, peak_case = extreme(values, (PEAK,), largest=True)
    return [f"pm_min_deg = {margin:.6g}", f"pm_min_loop = {loop}", f"pm_min_corner = {margin_corner}",
            f"pm_min_case = {margin_case}", f"cm_outer_peak_db = {peak:.6g}", f"cm_outer_peak_corner = {peak_corner}",
            f"cm_outer_peak_case = {peak_case}"]


def check_stab_rows(rows, values, source):
    """Signoff's own value of each stab row must be the worst case and corner of the post logs."""
    for row, name, largest in ROWS:
        if row not in rows:
            raise RecordError(f"{source} has no line for row {row}")
        expected = extreme(values, (name,), largest)[0]
        if not math.isclose(rows[row].value, expected, rel_tol=1e-4, abs_tol=1e-3):
            raise RecordError(f"{source}: row {row} reads {rows[row].value:g}, the post logs give {expected:g}")


def sample_errors(out, samples):
    """The signed output CM error (%) of every mismatch sample of a cm run, by seed."""
    folder = Path(out) / "spec" / "cm"
    errors = {}
    for path in sorted(folder.glob("tt_sample_*")):
        found = SAMPLE_FOLDER.match(path.name)
        if not found:
            continue
        log = path / "run.log"
        magnitude, signed = figure(log, "err_pct"), figure(log, "err_signed_pct")
        if not math.isclose(abs(signed), magnitude, rel_tol=1e-5, abs_tol=1e-9):
            raise RecordError(f"{log}: err_signed_pct {signed:g} is not err_pct {magnitude:g} with a sign")
        errors[int(found.group(1))] = signed
    if len(errors) != samples:
        raise RecordError(f"{folder} holds {len(errors)} samples with a value, not {samples}")
    return errors


def cm_lines(errors, limit=LIMIT_PCT):
    """The count beyond the limit, the worst sample, and the mean, sigma and |mean| + 4 sigma of the signed error."""
    values = list(errors.values())
    worst = max(errors, key=lambda seed: abs(errors[seed]))
    beyond = sorted(seed for seed, value in errors.items() if abs(value) > limit)
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return [f"cm_samples = {len(values)}",
            f"cm_beyond = {len(beyond)}",
            f"cm_beyond_seeds = {' '.join(map(str, beyond)) or 'none'}",
            f"cm_worst_pct = {errors[worst]:.4g}",
            f"cm_worst_seed = {worst}",
            f"cm_mean_pct = {mean:.4g}",
            f"cm_sigma_pct = {sigma:.4g}",
            f"cm_4sigma_pct = {abs(mean) + CM_SIGMAS * sigma:.4g}"]


def snapshot():
    """The commit and the tracked files that differ from it, which the copy takes as they stand."""
    commit = git(ROOT, "rev-parse", "HEAD").strip()
    status = git(ROOT, "status", "--porcelain", "--untracked-files=no")
    return commit, sorted(line[3:] for line in status.splitlines() if line.strip())


class Benches:
    """signoff sim commands in the copy, each with its log beside the summary."""

    def __init__(self, tree, out, cores):
        self.tree, self.out, self.cores = tree, out, cores
        self.commands, self.missed = [], []

    def run(self, name, *arguments):
        command = ["signoff", "sim", CONFIG, *arguments, "-j", str(self.cores), "--out", str(self.out / name)]
        print(f"attempt: {shlex.join(command)}", flush=True)
        self.commands.append(shlex.join(command))
        log = self.out / f"{name}.log"
        rows = check_run(name, simulate(command, log, root=self.tree), log)
        self.missed += missed(rows)
        return rows, self.out / name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Apply a design patch to a copy, draw its leaves, read its counts, "
                                                 "and run the benches of the sizing trade table on it.")
    choice = parser.add_mutually_exclusive_group(required=True)
    choice.add_argument("patch", nargs="?", type=Path, help="the design patch, for patch -p1")
    choice.add_argument("--adopted", action="store_true",
                        help=f"the project as it stands, with no patch, in {FOLDER}/{ADOPTED}")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--cores", type=int, default=CORES, help=f"ngspice runs at once (default {CORES})")
    arguments = parser.parse_args(argv)
    name = ADOPTED if arguments.adopted else arguments.patch.stem
    out = ROOT / FOLDER / name
    tree = out / "tree"

    try:
        if arguments.samples < 2 or arguments.cores < 1:
            raise RecordError("an attempt needs two samples and one core at least")
        patch = None
        if not arguments.adopted:
            patch = (ROOT / arguments.patch).resolve()
            if not patch.is_file():
                raise RecordError(f"no patch {arguments.patch}")
            if name == ADOPTED:
                raise RecordError(f"a patch named {ADOPTED} would share the adopted design's folder")
        commit, changed = snapshot()

        # copy the project, patch it and draw its leaves
        shutil.rmtree(out, ignore_errors=True)
        print(f"attempt: copying the project to {tree}", flush=True)
        copy_tree(ROOT, tree)
        if patch:
            for line in apply_patch(tree, patch):
                print(f"attempt: {line}", flush=True)
        print("attempt: drawing the leaves", flush=True)
        draw_leaves(tree, out / "layout.log")

        # read the counts
        lines = counts(tree)
        benches = Benches(tree, out, arguments.cores)

        # measure power, noise, gain and bandwidth
        _, folder = benches.run("power", "power", "--corner", "tt")
        lines.append(f"p_tt_uw = {figure(only_run(folder, 'power') / 'run.log', 'p_uw'):.6g}")
        _, folder = benches.run("noise", "noise", "--corner", "tt,slow")
        for corner in ("tt", "slow"):
            lines.append(f"vn_{corner}_nv = {figure(folder / 'spec' / 'noise' / corner / 'run.log', 'vn_nv'):.6g}")
        _, folder = benches.run("ac", "ac", "--corner", "slow")
        log = only_run(folder, "ac") / "run.log"
        gain_db = figure(log, "gain_db")
        lines += [f"gain_slow_db = {gain_db:.6g}", f"bw_slow_mhz = {figure(log, 'bw_mhz'):.6g}"]

        # measure the model's HD3
        # Note that the model bench runs two ngspice decks at once itself, whatever -j says.
        _, folder = benches.run("model", "model", "--corner", "slow")
        log = only_run(folder, "model") / "command.log"
        lines += [f"model_hd3_dbc = {figure(log, 'hd3_dbc'):.6g}", f"model_tone_vppd = {figure(log, 'tone_vppd'):.6g}"]

        # measure the transistors' HD3 at 400 mVppd, with the level set from the ac gain and then from the first run
        peak = float(f"{first_level(gain_db):.6g}")
        _, folder = benches.run("func_first", "func", "--corner", "slow", "--at", f"vin_peak={peak:.6g}")
        first_vppd = figure(only_run(folder, "func") / "post.log", "vout_vppd")
        lines += [f"func_first_vin_peak = {peak:.6g}", f"func_first_vout_vppd = {first_vppd:.6g}"]
        peak = float(f"{next_level(peak, first_vppd):.6g}")
        _, folder = benches.run("func", "func", "--corner", "slow", "--at", f"vin_peak={peak:.6g}")
        log = only_run(folder, "func") / "post.log"
        vout_vppd = figure(log, "vout_vppd")
        check_level(vout_vppd, log)
        lines += [f"func_vin_peak = {peak:.6g}", f"func_vout_vppd = {vout_vppd:.6g}",
                  f"func_hd3_dbc = {figure(log, 'hd3_dbc'):.6g}"]

        # find the thinnest margin over every case and corner
        rows, folder = benches.run("stab", "stab", "--corner", ",".join(STAB_CORNERS))
        values = stab_figures(folder, STAB_CORNERS)
        check_stab_rows(rows, values, out / "stab.log")
        lines += stab_lines(values)
        lines += [match.group(0) for match in ROW.finditer((out / "stab.log").read_text())]

        # measure the output CM error over the mismatch samples
        _, folder = benches.run("cm", "cm", "--samples", str(arguments.samples))
        lines += cm_lines(sample_errors(folder, arguments.samples))
    except RecordError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1

    header = [f"patch = {arguments.patch if patch else 'none, the adopted design'}",
              f"commit = {commit[:12]}",
              f"changed = {' '.join(changed) or 'none'}"]
    header += [f"command = {command}" for command in benches.commands]
    header.append(f"rows_missed = {', '.join(benches.missed) or 'none'}")
    (out / "summary.txt").write_text("\n".join(header + lines) + "\n")
    for line in header + lines:
        print(f"attempt: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
