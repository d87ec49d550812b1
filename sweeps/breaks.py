"""CM-loop break comparison"""

import argparse
import math
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

from sweeps.records import RecordError, number, paragraph, parse_rows, rst_table
from sweeps.run import git, revision, simulate

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/baseband.toml"
PATCH = "sweeps/breaks_inside.patch"
FOLDER = "build/breaks"
CORNERS = ("tt", "slow", "fast")
CASES = ("00", "01", "10", "11", "10_1p", "11_1p")
CORES = 2

# generated files that the copy needs, since git does not track them
GENERATED = ("build/cells/bb_testdec.spice",)

# row, figure of the stab post script, and whether the largest value is the worst
ROWS = (("pm_cm_stage1", "pm_cm1_deg", False),
        ("pm_cm_stage2", "pm_cm2_deg", False),
        ("pm_differential", "pm_dm_deg", False),
        ("cm_outer_loop", "cm_outer_peak_db", True))

READ_LINE = re.compile(r"^note: read (\S+): ")

BREAKS = {"strap": "Rstrap_1 and Rstrap_2 in the testbenches' bb_channel", "inside": "Rwire_feed inside each stage"}


def command(out, corner, cores):
    return ["signoff", "sim", CONFIG, "stab", "--corner", corner, "-j", str(cores), "--schematic", "--out", str(out)]


def copy_tree(root, tree):
    """The project's tracked files and the generated netlists that the benches include, copied to tree."""
    shutil.rmtree(tree, ignore_errors=True)
    tree.mkdir(parents=True)
    for name in git(root, "ls-files", "-z").split("\0"):
        if not name or not (root / name).is_file():
            continue
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / name, tree / name)
    for name in GENERATED:
        if not (root / name).is_file():
            raise RecordError(f"{name} is missing: run make netlists first")
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / name, tree / name)


def apply_patch(tree, patch):
    try:
        done = subprocess.run(["patch", "-p1", "--forward", "--batch", "--input", str(patch)], cwd=tree,
                              capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"patch did not start: {error}") from None
    if done.returncode != 0:
        raise RecordError(f"{patch} does not apply to this revision's cells:\n{done.stdout}{done.stderr}")
    return done.stdout.splitlines()


def per_case(out, corner):
    """Each row's figure in every case at one corner, from the stab post script's log, None where it gave none."""
    log = Path(out) / "spec" / "stab" / corner / "post.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise RecordError(f"cannot read {log}: {error.strerror}") from None

    # split the log at each case's file, in the order of the post command
    blocks, case = {}, None
    for line in text.splitlines():
        found = READ_LINE.match(line)
        if found:
            name = Path(found[1]).name
            case = name.removeprefix("stab_").removesuffix(".txt")
            if name != f"stab_{case}.txt" or case not in CASES:
                raise RecordError(f"{log} reads {name}, which is no case of the stab testbench")
            if case in blocks:
                raise RecordError(f"{log} reads the file of case {case} twice")
            blocks[case] = []
        elif case is not None:
            blocks[case].append(line)
    if sorted(blocks) != sorted(CASES):
        raise RecordError(f"{log} reads {len(blocks)} files, not one for each of the cases {', '.join(CASES)}")

    found = {row: {} for row, _, _ in ROWS}
    for case, lines in blocks.items():
        for row, figure, _ in ROWS:
            values = [number(match[1], f"{log}: {figure}") for match in
                      (re.fullmatch(rf"\s*{figure}\s*=\s*(\S+)\s*", line) for line in lines) if match]
            if len(values) > 1:
                raise RecordError(f"{log}: {figure} is printed {len(values)} times for case {case}")
            found[row][case] = values[0] if values else None
    return found


def worst(values, largest):
    """The worst case and its value, or None for the value when a case gave none."""
    if any(value is None for value in values.values()):
        return ", ".join(case for case, value in values.items() if value is None), None
    case = (max if largest else min)(values, key=values.get)
    return case, values[case]


def check_verdict(log, cases):
    """Signoff's own value of each row at one corner must be the worst case. It gives none for every row of a run in
    which the post script missed a figure, because the script then exits with an error."""
    rows = parse_rows(Path(log).read_text(), log)
    incomplete = any(value is None for values in cases.values() for value in values.values())
    for row, _, largest in ROWS:
        if row not in rows:
            raise RecordError(f"{log} has no line for row {row}")
        if not rows[row].measured:
            if not incomplete:
                raise RecordError(f"{log}: row {row} was not measured, although the post log has every figure")
            continue
        expected = worst(cases[row], largest)[1]
        if expected is None or not math.isclose(rows[row].value, expected, rel_tol=1e-4, abs_tol=1e-3):
            raise RecordError(f"{log}: row {row} reads {rows[row].value}, the post log gives {expected}")
    return {row: rows[row].status for row, _, _ in ROWS}


def same_files(folder, corners):
    """The AC results that the testbench wrote with each break, compared byte for byte, as (same, compared)."""
    same = 0
    for corner in corners:
        for case in CASES:
            files = [Path(folder) / name / corner / "spec" / "stab" / corner / f"stab_{case}.txt" for name in BREAKS]
            try:
                contents = [path.read_bytes() for path in files]
            except OSError as error:
                raise RecordError(f"cannot read {error.filename}: {error.strerror}") from None
            same += contents[0] == contents[1]
    return same, len(corners) * len(CASES)


def table(results):
    """One line for each corner and row: the worst case of each break and their difference."""
    lines, gaps, missing = [], [], []
    for corner in results["strap"]:
        for row, _, largest in ROWS:
            strap, inside = results["strap"][corner][row], results["inside"][corner][row]
            strap_case, strap_value = worst(strap, largest)
            inside_case, inside_value = worst(inside, largest)
            gaps += [abs(strap[case] - inside[case]) for case in CASES
                     if strap[case] is not None and inside[case] is not None]
            if strap_value is None or inside_value is None:
                missing.append(f"{row} at {corner}")
                lines.append([corner, row, "-",
                              f"{strap_value:.2f}" if strap_value is not None else f"no value in {strap_case}",
                              f"{inside_value:.2f}" if inside_value is not None else f"no value in {inside_case}", "-"])
                continue
            case = strap_case if strap_case == inside_case else f"{strap_case} / {inside_case}"
            lines.append([corner, row, case, f"{strap_value:.2f}", f"{inside_value:.2f}",
                          f"{inside_value - strap_value:+.3f}"])
    header = ["Corner", "Row", "Worst case", "Channel strap", "Inside the stage", "Difference"]
    return rst_table(header, lines), max(gaps, default=None), missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stab testbench with each stage's CM loop broken at the "
                                                 "channel's strap and inside the stage, on the schematic.")
    parser.add_argument("--cores", type=int, default=CORES, help=f"ngspice runs at once (default {CORES})")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--read", action="store_true", help="only read the runs already in build/breaks")
    arguments = parser.parse_args(argv)
    folder = ROOT / FOLDER
    corners = [name for name in arguments.corners.split(",") if name]
    if arguments.cores < 1 or not corners:
        print("ERROR: give at least one core and one corner", file=sys.stderr)
        return 1

    try:
        commit, changed = revision()

        # run both breaks, the old one in a patched copy
        if not arguments.read:
            tree = folder / "tree"
            copy_tree(ROOT, tree)
            print(f"breaks: copied the project at {commit[:12]} to {tree.relative_to(ROOT)}", flush=True)
            for line in apply_patch(tree, ROOT / PATCH):
                print(f"breaks: {line}", flush=True)
            for corner in corners:
                for name, root in (("strap", ROOT), ("inside", tree)):
                    steps = command(folder / name / corner, corner, arguments.cores)
                    where = "." if root == ROOT else root.relative_to(ROOT)
                    print(f"breaks: {BREAKS[name]} at {corner}: {shlex.join(steps)} in {where}", flush=True)
                    code = simulate(steps, folder / f"{name}_{corner}.log", root=root)
                    if code not in (0, 1):
                        raise RecordError(f"signoff exited with {code}; see {FOLDER}/{name}_{corner}.log")

        # read every case at every corner
        results = {name: {} for name in BREAKS}
        for corner in corners:
            for name in BREAKS:
                results[name][corner] = per_case(folder / name / corner, corner)
                statuses = check_verdict(folder / f"{name}_{corner}.log", results[name][corner])
                print(f"breaks: {BREAKS[name]} at {corner}: "
                      + ", ".join(f"{row} {status}" for row, status in statuses.items()), flush=True)
        text, gap, missing = table(results)
        same, compared = same_files(folder, corners)
    except RecordError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1

    gap_text = f"The largest difference in any case is {gap:.3f}." if gap is not None else "No case gave both values."
    missing_text = f" No value in some case for {', '.join(missing)}." if missing else ""
    note = paragraph(f"""
        Schematic, commit {commit[:12]}{', with uncommitted changes in ' + ', '.join(changed) if changed else ''}.
        A case is a test code, and cases 10_1p and 11_1p are codes 10 and 11 with 1 pF instead of 10 pF on the
        atest pin. {gap_text}{missing_text} The written AC results are identical in {same} of {compared} files.""")
    (folder / "table.rst").write_text(text + "\n" + note)
    print(text + "\n" + note, end="")
    print(f"breaks: wrote {FOLDER}/table.rst")

    # A case without a value leaves the comparison incomplete, so it fails although the table is written.
    if missing:
        print(f"ERROR: no value in some case for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
