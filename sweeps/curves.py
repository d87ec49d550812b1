"""Datasheet curves and supply power"""

import argparse
import json
import math
import re
import shlex
import shutil
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sweeps.records import RecordError, netlist_words, printed, read_run  # noqa: E402
from sweeps.run import RecordError as RunError  # noqa: E402
from sweeps.run import SOURCES, git, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = (("tt", "tt, 0.80 V, 27 C", "#1f5fa8"), ("slow", "ss, 0.72 V, 0 C, wcs", "#c0392b"),
           ("fast", "ff, 0.88 V, 85 C, bcs", "#2e8b57"))
MAX_BYTES = 120_000
CM_LIMIT_PCT = 4.0

# supply power of the datasheet: the three corners, and tt at both ends of the supply range
POWER_CONFIG = "signoff/baseband.toml"
POWER_CORNERS = ("tt", "slow", "fast")
POWER_SUPPLIES = (0.72, 0.88)
POWER_FIGURE = "p_uw"
POWER_START = "<!-- power table: written by sweeps/curves.py -->"
POWER_END = "<!-- end of power table -->"
CORES = 2


class CurveError(Exception):
    pass


def read_columns(path, count):
    """The columns of a wrdata file with count vectors, each written beside its own scale."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CurveError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2 * count:
        raise CurveError(f"{path}: expected {2 * count} columns over at least 10 rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: a value is not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0) or any(not np.allclose(data[:, 2 * index], scale) for index in range(count)):
        raise CurveError(f"{path}: the frequency scale is not one rising column")
    return scale, [data[:, 2 * index + 1] for index in range(count)]


def cm_window(shift, error, limit=CM_LIMIT_PCT):
    """The source-CM shifts (mV) around zero between which the output CM error stays within limit (%)."""
    shift, error = np.asarray(shift, float), np.abs(np.asarray(error, float))
    if len(shift) < 3 or np.any(np.diff(shift) <= 0) or not shift[0] < 0 < shift[-1]:
        raise CurveError("the source CM steps must rise through zero")
    centre = int(np.argmin(np.abs(shift)))
    if error[centre] > limit:
        raise CurveError(f"the output CM error is {error[centre]:.2f}% at half supply, outside {limit:g}%")
    edges = []
    for step in (-1, 1):
        index = centre
        while 0 <= index + step < len(shift) and error[index + step] <= limit:
            index += step
        if not 0 <= index + step < len(shift):
            edges.append(shift[index])
            continue
        inside, outside = index, index + step
        fraction = (limit - error[inside]) / (error[outside] - error[inside])
        edges.append(shift[inside] + fraction * (shift[outside] - shift[inside]))
    return edges[0], edges[1]


def plot(runs, folder, label):
    """Write gain_phase.png, noise_density.png and cm_range.png from the runs of the three corners."""
    response, density, common = {}, {}, {}
    for corner, _, _ in CORNERS:
        run = runs / corner
        print(f"curves: reading {run}")
        frequency, (gain, phase) = read_columns(run / "response.txt", 2)
        response[corner] = frequency, gain, np.unwrap(np.radians(phase), period=2 * np.pi)
        density[corner] = read_columns(run / "density.txt", 1)
        shift, (error, _) = read_columns(run / "cm_range.txt", 2)
        low, high = cm_window(shift, error)
        print(f"curves: {corner} output CM within {CM_LIMIT_PCT:g}% for source CM from {low:+.0f} to {high:+.0f} mV")
        common[corner] = shift, error

    # gain and phase
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    for corner, name, colour in CORNERS:
        frequency, gain, phase = response[corner]
        top.semilogx(frequency, gain, color=colour, label=name)
        bottom.semilogx(frequency, np.degrees(phase), color=colour)
    top.set_ylabel("gain (dB)")
    top.set_ylim(-40, 10)
    top.legend(fontsize=8)
    top.grid(True, which="both", linewidth=0.3)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)
    top.set_title(f"Differential gain, {label}", fontsize=10)
    write(figure, folder / "gain_phase.png")

    # input noise density
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    for corner, name, colour in CORNERS:
        frequency, (values,) = density[corner]
        axes.loglog(frequency, values, color=colour, label=name)
    axes.axhline(100, color="black", linewidth=0.8, linestyle="--", label="100 nV/rtHz")
    axes.axvline(100e3, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Input-referred noise density, {label}", fontsize=10)
    write(figure, folder / "noise_density.png")

    # output CM error against the source CM
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    for corner, name, colour in CORNERS:
        shift, error = common[corner]
        axes.plot(shift, error, color=colour, marker="o", markersize=3, label=name)
    for level in (-CM_LIMIT_PCT, CM_LIMIT_PCT):
        axes.axhline(level, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("source CM minus half supply (mV)")
    axes.set_ylabel("output CM error (% of vref)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Output CM error against the input CM, {label}", fontsize=10)
    write(figure, folder / "cm_range.png")


def write(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise CurveError(f"{path} is {size} bytes, over the {MAX_BYTES} kept in the repository")
    print(f"curves: wrote {path} ({size} bytes)")


def shown(path):
    """A path as the project's commands write it, relative to the root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def power_runs(folder, cores=CORES):
    """(name, command) of the two signoff runs behind the power table."""
    out = shown(folder)
    supplies = ",".join(f"{vdd:g}" for vdd in POWER_SUPPLIES)
    command = ["signoff", "sim", POWER_CONFIG, "power"]
    return [("corners", [*command, "--corner", ",".join(POWER_CORNERS), "-j", str(cores), "--out", f"{out}/corners"]),
            ("supplies", [*command, "--corner", "tt", "--at", f"vdd={supplies}", "-j", str(cores),
                          "--out", f"{out}/supplies"])]


def power_conditions():
    """(condition, run, run folder, supply or None) of each line of the power table."""
    # signoff names the run of --corner tt --at vdd=0.72 tt_vdd_0.72, spelling the value as the command does
    return ([(corner, "corners", corner, None) for corner in POWER_CORNERS]
            + [(f"tt at {vdd:.2f} V", "supplies", f"tt_vdd_{vdd:g}", vdd) for vdd in POWER_SUPPLIES])


def run_power(folder, cores=CORES):
    """Run the power testbench at every condition of the table and keep the logs and run.json in folder."""
    folder = Path(folder)
    if cores < 1:
        raise CurveError(f"the power runs need at least one core, not {cores}")

    # The extracted core follows the layout script too, which the record sources of sweeps.run leave out.
    try:
        commit = git(ROOT, "rev-parse", "HEAD").strip()
        status = git(ROOT, "status", "--porcelain", "--untracked-files=all", "--", *SOURCES, "layout")
    except RunError as error:
        raise CurveError(str(error)) from None
    changed = sorted(line[3:] for line in status.splitlines() if line.strip())

    # start from an empty folder
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    record = {"record": "power", "commit": commit, "changed": changed, "runs": []}
    runs = power_runs(folder, cores)
    for number, (name, command) in enumerate(runs, 1):
        command_text = shlex.join(command)
        print(f"curves: power run {number} of {len(runs)}: {command_text}", flush=True)
        log = folder / f"{name}.log"
        start = time.monotonic()
        try:
            code = simulate(command, log)
        except RunError as error:
            raise CurveError(str(error)) from None
        seconds = round(time.monotonic() - start, 1)
        record["runs"].append({"name": name, "command": command_text, "samples": 0, "exit": code,
                               "seconds": seconds, "log": log.name, "out": name})
        (folder / "run.json").write_text(json.dumps(record, indent=2) + "\n")
        print(f"curves: power run {number} of {len(runs)} ended with exit {code} after {seconds:.0f} s", flush=True)

        # signoff exits with 1 when a row misses, and the power row's limit, meant for 0.8 V, is missed at 0.88 V.
        # A failed simulation shows later as a missing p_uw, and any other exit is a broken setup.
        if code not in (0, 1):
            raise CurveError(f"signoff exited with {code}; see {log}")


def deck_conditions(deck):
    """Process, supply, temperature and passives of a run, from the deck that signoff wrote."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise CurveError(f"cannot read {deck}: {error.strerror}") from None
    patterns = {"process": r"^\.lib \S*cornerMOSlv\.lib mos_(\w+)\s*$", "res": r"^\.lib \S*cornerRES\.lib res_(\w+)\s*$",
                "cap": r"^\.lib \S*cornerCAP\.lib cap_(\w+)\s*$", "temperature": r"^\.temp (\S+)\s*$",
                "supply": r"^\.param vdd=(\S+)\s*$"}
    found = {}
    for name, pattern in patterns.items():
        # signoff repeats .param vdd after the control block, so a setting may recur with the same value
        matches = sorted(set(re.findall(pattern, text, re.M)))
        if not matches:
            raise CurveError(f"{deck} gives no {name}")
        if len(matches) > 1:
            raise CurveError(f"{deck} gives the {name} as {' and '.join(matches)}")
        found[name] = matches[0]
    for name in ("temperature", "supply"):
        try:
            found[name] = float(found[name])
        except ValueError:
            raise CurveError(f"{deck}: the {name} {found[name]!r} is not a number") from None
    res, cap = (("typical" if value == "typ" else value) for value in (found.pop("res"), found.pop("cap")))
    found["passives"] = res if res == cap else f"res {res}, cap {cap}"
    return found


def power_view(words, log):
    """The view of the channel from signoff's line on the netlists, which names the cells simulated as schematics."""
    if words == "Configured netlists":
        return "extracted blocks"
    if not words.startswith("Schematic of "):
        raise CurveError(f"{log}: cannot tell the view of bb_ota from {words!r}")
    cells = [cell.strip() for cell in words.removeprefix("Schematic of ").split(",")]
    return "schematic" if "bb_ota" in cells else "extracted core"


def read_power(folder):
    """The lines of the power table, with the record and the view of its runs."""
    folder = Path(folder)
    try:
        record = read_run(folder)
    except RecordError as error:
        raise CurveError(f"{error}; run make curves first") from None
    if record["record"] != "power":
        raise CurveError(f"{folder} holds a {record['record']} record, not the power runs")
    runs = {run["name"]: run for run in record["runs"]}

    # the view of each run, which must agree
    views = set()
    for name, _ in power_runs(folder):
        if name not in runs:
            raise CurveError(f"{folder}/run.json has no {name} run")
        log = folder / runs[name]["log"]
        try:
            words = netlist_words(log)
        except RecordError as error:
            raise CurveError(str(error)) from None
        views.add(power_view(words, log))
    if len(views) != 1:
        raise CurveError(f"the power runs in {folder} simulated bb_ota as {' and '.join(sorted(views))}")

    lines = []
    for condition, name, run_folder, supply in power_conditions():
        path = folder / runs[name]["out"] / "spec" / "power" / run_folder
        if not path.is_dir():
            raise CurveError(f"no power run at {condition}: {path} is missing")
        try:
            found = printed(path / "run.log", POWER_FIGURE)
        except RecordError as error:
            raise CurveError(str(error)) from None
        if len(found) != 1:
            raise CurveError(f"{path / 'run.log'} prints {POWER_FIGURE} {len(found)} times, not once")
        conditions = deck_conditions(path / "run.sp")
        if supply is not None and not math.isclose(conditions["supply"], supply):
            raise CurveError(f"{path / 'run.sp'} runs at {conditions['supply']:g} V, not at {supply:g} V")
        lines.append({"condition": condition, **conditions, "power": found[0]})
        print(f"curves: power at {condition} {found[0]:.4g} uW", flush=True)
    return record, views.pop(), lines


def power_table(record, view, lines):
    """The markdown table of the power lines, with the runs and view it comes from."""
    rows = ["| Condition | Process | Supply (V) | Temperature (C) | Passives | Power (uW) |",
            "|---|---|---|---|---|---|"]
    for line in lines:
        rows.append(f"| {line['condition']} | {line['process']} | {line['supply']:.2f} | {line['temperature']:g} | "
                    f"{line['passives']} | {line['power']:.4g} |")
    commands = " and ".join(f"`{run['command']}`" for run in record["runs"])
    changed = f", with uncommitted changes in {', '.join(record['changed'])}" if record["changed"] else ""
    source = f"Simulated on the {view} by {commands} at commit {record['commit'][:7]}{changed}."
    return "\n".join(rows) + "\n\n" + source + "\n"


def replace_between(text, start, end, body, path):
    """text with body between the markers start and end, which are kept."""
    for marker in (start, end):
        if text.count(marker) != 1:
            raise CurveError(f"{path} holds the marker {marker} {text.count(marker)} times, not once")
    if text.index(start) > text.index(end):
        raise CurveError(f"{path} has the marker {end} before {start}")
    pattern = re.compile(re.escape(start) + ".*?" + re.escape(end), re.S)
    return pattern.sub(lambda _: start + "\n" + body + end, text)


def write_power(folder, datasheet):
    datasheet = Path(datasheet)
    record, view, lines = read_power(folder)
    try:
        text = datasheet.read_text()
    except OSError as error:
        raise CurveError(f"cannot read {datasheet}: {error.strerror}") from None
    datasheet.write_text(replace_between(text, POWER_START, POWER_END, power_table(record, view, lines), datasheet))
    print(f"curves: wrote the power table of {len(lines)} conditions to {datasheet}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    plots = commands.add_parser("plot", help="plot the datasheet curves")
    plots.add_argument("runs", type=Path, help="folder with one curves run per corner (tt, slow, fast)")
    plots.add_argument("folder", type=Path, help="where the PNG files go")
    plots.add_argument("--label", default="extracted blocks", help="the view that the runs simulated")
    power = commands.add_parser("power", help="run the power testbench and write the datasheet's power table")
    power.add_argument("--cores", type=int, default=CORES, help=f"ngspice runs at once (default {CORES})")
    table = commands.add_parser("power-table", help="write the power table from the runs already made")
    for command in (power, table):
        command.add_argument("folder", type=Path, help="folder of the power runs, build/curves/power")
        command.add_argument("datasheet", type=Path, help="the page with the power table, doc/datasheet.md")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "plot":
            plot(arguments.runs, arguments.folder, arguments.label)
        else:
            if arguments.command == "power":
                run_power(arguments.folder, arguments.cores)
            write_power(arguments.folder, arguments.datasheet)
    except CurveError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
