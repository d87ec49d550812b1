"""Crossing record page"""

import argparse
import shlex
import sys
import textwrap
from pathlib import Path

from sweeps.records import (RecordError, limit_text, load_config, netlist_words, paragraph, printed, processes,
                            read_rows, read_run, rst_table)

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "sweeps/crossings.toml"
STAGE1_FIGURE = ("cm", "stage1_err_pct")


def benches_of(command):
    """The benches that a 'signoff sim CONFIG BENCH ... --option ...' command ran."""
    words = shlex.split(command)
    if words[:2] != ["signoff", "sim"] or len(words) < 4:
        raise RecordError(f"not a signoff sim command: {command}")
    benches = []
    for word in words[3:]:
        if word.startswith("-"):
            break
        benches.append(word)
    if not benches:
        raise RecordError(f"the command names no bench: {command}")
    return benches


def expected_rows(rows, benches):
    """Rows that signoff judges at any corner from these benches, in the configuration's order."""
    return [row for row in rows.values()
            if row["figure"].split(".")[0] in benches and "corners" not in row and "samples" not in row]


def passives_text(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else f"res {res}, cap {cap}"


def read_corner(folder, run, corners, rows):
    """The rows of one crossing run, each as (row, signoff's result), and the stage-1 CM error."""
    if run["name"] not in corners:
        raise RecordError(f"run {run['name']} is no corner of the configuration")
    if missing := [key for key in ("process", "vdd", "temp") if key not in corners[run["name"]]]:
        raise RecordError(f"corner {run['name']} has no {missing[0]}")
    log = Path(folder) / run["log"]
    printed_rows = read_rows(log)
    benches = benches_of(run["command"])
    results = []
    for row in expected_rows(rows, benches):
        if row["name"] not in printed_rows:
            raise RecordError(f"{log} has no line for row {row['name']}")
        results.append((row, printed_rows[row["name"]]))
    if not results:
        raise RecordError(f"no row of the configuration uses the benches {', '.join(benches)}")
    stage1 = []
    bench, figure = STAGE1_FIGURE
    stage1_log = Path(folder) / run["out"] / "spec" / bench / run["name"] / "run.log"
    if bench in benches and stage1_log.is_file():
        stage1 = printed(stage1_log, figure)
    return results, stage1, netlist_words(log)


def render(record, config_path, corners, outcomes, history):
    minutes = sum(run["seconds"] for run in record["runs"]) / 60
    changed = f", with uncommitted changes in {', '.join(record['changed'])}" if record["changed"] else ""
    commands = "\n".join(f"   {run['command']}" for run in record["runs"])
    netlists = "; ".join(sorted({netlist for _, _, netlist in outcomes.values()}))
    benches = sorted({bench for run in record["runs"] for bench in benches_of(run["command"])})

    # one line for each crossing
    corner_rows = []
    for name, (results, stage1, _) in outcomes.items():
        corner = corners[name]
        counts = [sum(result.status.startswith(word) for _, result in results) for word in ("met", "missed", "not measured")]
        stage1_text = f"{stage1[0]:.3g}" if len(stage1) == 1 else "no value"
        corner_rows.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives_text(corner),
                            *counts, stage1_text])

    # every row at every crossing
    result_rows, notes = [], []
    for name, (results, _, _) in outcomes.items():
        for row, result in results:
            bench, figure = row["figure"].split(".", 1)
            if result.measured:
                worst, verdict = f"{result.value:.4g}", result.status
            else:
                notes.append(textwrap.fill(f"{len(notes) + 1}. {name}, {row['name']}: {result.fault}", width=76,
                                           subsequent_indent="   ", break_on_hyphens=False))
                worst, verdict = "no value", f"{result.status} ({len(notes)})"
            result_rows.append([name, bench, row["name"], figure, worst, row.get("unit", ""), limit_text(row), verdict])

    totals = [sum(line[5 + index] for line in corner_rows) for index in range(3)]
    summary = (f"Of the {sum(totals)} row results, {totals[0]} were met, {totals[1]} missed and {totals[2]} not "
               f"measured.")
    notes_text = ("Rows that were not measured, with the cause that signoff printed:\n\n" + "\n".join(notes) + "\n"
                  if notes else "Every row was measured at every crossing.\n")

    intro = paragraph("""
        The CI corners move process, supply and temperature together. The slow corner is ss at 0.72 V and 0 C with
        wcs passives, and the fast corner is ff at 0.88 V and 85 C with bcs passives. The crossings combine them
        the other ways that the specification's supply and temperature ranges allow: slow transistors cold at
        high supply, fast transistors hot at low supply, the skewed sf and fs transistors at both ends of supply
        and temperature, and each transistor corner with the opposite passives.""")
    skew = paragraph("""
        The skewed corners matter most here. The trip point of every inverter moves away from the divider's half
        supply when NMOS and PMOS move apart, and the local CM loops must pull it back. "A Standard-Cell-Based
        CMFB for Fully Synthesizable OTAs" (section 4, Figure 6) reports 5.4% (SF) and 8.8% (FS) of output CM
        error with the reference inverter, at 0.3 V in a 130 nm process.""")
    source = paragraph(f"""
        The crossings are defined in {config_path}, which includes the sign-off configuration, so that every row
        is held to the same limit as in CI. Each of the testbenches {", ".join(benches)} ran once at every
        crossing, and the verdicts in the tables are signoff's own.""")
    run = paragraph(f"""
        The figures come from commit {record['commit'][:12]}{changed}, simulated on what signoff reports as
        "{netlists}". The commands ran one after the other and took {minutes:.0f} minutes in all, with at most
        {processes(record)} ngspice processes at a time:""")
    stage1 = paragraph("""
        The stage-1 CM error (cm.stage1_err_pct) has no row of its own. The startup row holds the CM of both
        stages within 4% of vref, so a large stage-1 error shows there.""")
    results = paragraph(f"""
        {summary} A row that was not measured counts as failed. A row with a value for each test code, or for
        each case of the stab testbench, gives its worst.""")
    rerun = paragraph("""
        You can rerun every crossing with ``make crossings``. To rewrite this page from the outputs already under
        build/crossings, use ``make crossings-doc``.""")
    corner_table = rst_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives", "Met", "Missed",
                              "Not measured", "Stage-1 CM error (%)"], corner_rows)
    result_table = rst_table(["Corner", "Bench", "Row", "Figure", "Worst", "Unit", "Limit", "Verdict"],
                             result_rows)

    return f"""\
.. Generated by sweeps/crossings.py from the outputs of make crossings.
   Rerun it rather than editing this page.

Crossing corners
================

{intro}
{skew}
{source}
Run
---

{run}
.. code-block:: none

{commands}

Crossings
---------

{corner_table}
{stage1}
Results
-------

{results}
{result_table}
{notes_text}
Earlier runs
------------

{history}
Rerunning
---------

{rerun}"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossing record page from the outputs of make crossings.")
    parser.add_argument("folder", type=Path, help="the record's folder, build/crossings")
    parser.add_argument("page", type=Path, help="the page to write, doc/crossings.rst")
    parser.add_argument("--config", default=CONFIG, help="the configuration that defines the crossings")
    parser.add_argument("--history", type=Path, default=ROOT / "sweeps/crossings_history.rst",
                        help="hand-written text on the earlier runs, with their failures")
    arguments = parser.parse_args(argv)
    try:
        corner_list, rows = load_config(ROOT / arguments.config, ROOT)
        corners = {corner.get("name"): corner for corner in corner_list}
        record = read_run(arguments.folder)
        if record["record"] != "crossings":
            raise RecordError(f"{arguments.folder} holds a {record['record']} record, not a crossings record")
        outcomes = {}
        for run in record["runs"]:
            if run["name"] in outcomes:
                raise RecordError(f"{arguments.folder}/run.json holds corner {run['name']} twice")
            outcomes[run["name"]] = read_corner(arguments.folder, run, corners, rows)
            results = outcomes[run["name"]][0]
            missed = [row["name"] for row, result in results if not result.status.startswith("met")]
            print(f"crossings: {run['name']}: {len(results)} rows, "
                  + (f"not met: {', '.join(missed)}" if missed else "all met"), flush=True)
        if not arguments.history.is_file():
            raise RecordError(f"no file {arguments.history}, which holds the earlier runs")
        history = arguments.history.read_text().strip() + "\n"
        text = render(record, arguments.config, corners, outcomes, history)
    except RecordError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    arguments.page.write_text(text)
    print(f"crossings: wrote {arguments.page}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
