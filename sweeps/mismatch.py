"""Mismatch record page"""

import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from sweeps.records import (RecordError, limit_text, load_config, netlist_words, paragraph, printed, processes,
                            read_rows, read_run, rst_table)

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/baseband.toml"

# bench, the figure that each sample prints, and the row that holds it
FIGURES = (("offset", "vos_mv", "offset"), ("cm", "err_pct", "cm_error"))

# the CM error with its sign, which each cm sample prints beside the magnitude
SIGNED = ("cm", "err_signed_pct", "cm_error")
SIGMAS = 4
SAMPLE_FOLDER = re.compile(r"^\w+?_sample_(?P<seed>\d+)$")


@dataclass
class Spread:
    bench: str
    figure: str
    row: dict
    values: dict
    failed: list
    verdict: object
    netlist: str

    @property
    def most(self):
        if "max" not in self.row or "min" in self.row:
            raise RecordError(f"row {self.row['name']} is not an upper limit ({limit_text(self.row)})")
        return self.row["max"]

    @property
    def mean(self):
        return statistics.fmean(self.values.values())

    @property
    def sigma(self):
        return statistics.stdev(self.values.values())

    @property
    def worst(self):
        """(seed, value) of the largest magnitude; the lowest seed wins a tie."""
        return max(sorted(self.values.items()), key=lambda item: abs(item[1]))

    @property
    def reach(self):
        """|mean| + 4 sigma, the figure that the sizing procedure holds to the row."""
        return abs(self.mean) + SIGMAS * self.sigma

    @property
    def beyond(self):
        return sorted(seed for seed, value in self.values.items() if abs(value) > self.most)


def sample_logs(spec_folder, bench, expected):
    """The run.log of each sample by seed, which must run from 1 to expected."""
    folder = Path(spec_folder) / bench
    seeds = {}
    for path in sorted(folder.glob("*_sample_*")):
        found = SAMPLE_FOLDER.match(path.name)
        if not found:
            raise RecordError(f"cannot read the sample folder name {path}")
        seeds[int(found["seed"])] = path / "run.log"
    if sorted(seeds) != list(range(1, expected + 1)):
        raise RecordError(f"{folder} holds {len(seeds)} sample runs, not seeds 1 to {expected}")
    return seeds


def sample_values(spec_folder, bench, figure, expected):
    """Each sample's printed figure by seed, and the seeds whose run printed none."""
    folder = Path(spec_folder) / bench
    values, failed = {}, []
    for seed, log in sorted(sample_logs(spec_folder, bench, expected).items()):
        found = printed(log, figure) if log.is_file() else []
        if len(found) > 1:
            raise RecordError(f"{log} prints {figure} {len(found)} times")
        if found:
            values[seed] = found[0]
        else:
            failed.append(seed)
    if len(values) < 2:
        raise RecordError(f"{folder}: fewer than two samples printed {figure}")
    return values, failed


def read_spread(folder, run, figure, row):
    folder = Path(folder)
    log = folder / run["log"]
    rows = read_rows(log)
    if row["name"] not in rows:
        raise RecordError(f"{log} has no line for row {row['name']}")
    values, failed = sample_values(folder / run["out"] / "spec", run["name"], figure, run["samples"])
    return Spread(run["name"], figure, row, values, failed, rows[row["name"]], netlist_words(log))


def signed_values(spec_folder, bench, figure, expected, magnitude):
    """The signed figure of each sample that printed the magnitude, checked against that magnitude."""
    values = {}
    for seed, log in sorted(sample_logs(spec_folder, bench, expected).items()):
        found = printed(log, figure) if log.is_file() else []
        if seed in magnitude.failed:
            if found:
                raise RecordError(f"{log} prints {figure} but no {magnitude.figure}")
            continue
        if not found:
            raise RecordError(f"{log} prints {magnitude.figure} but no {figure}; rerun make mismatch with the "
                              f"present benches/{bench}.sp")
        if len(found) > 1:
            raise RecordError(f"{log} prints {figure} {len(found)} times")

        # The deck echoes both figures from one value, so they differ by rounding at most.
        if not math.isclose(abs(found[0]), magnitude.values[seed], rel_tol=1e-4, abs_tol=1e-9):
            raise RecordError(f"{log}: {figure} = {found[0]:g} is not the signed {magnitude.figure} = "
                              f"{magnitude.values[seed]:g}")
        values[seed] = found[0]
    return values


def read_signed(folder, run, figure, magnitude):
    values = signed_values(Path(folder) / run["out"] / "spec", run["name"], figure, run["samples"], magnitude)
    return Spread(magnitude.bench, figure, magnitude.row, values, magnitude.failed, magnitude.verdict,
                  magnitude.netlist)


def number_text(value):
    return f"{value:.3g}"


def render(record, spreads, signed):
    runs = {run["name"]: run for run in record["runs"]}
    samples = max(run["samples"] for run in record["runs"])
    minutes = sum(run["seconds"] for run in record["runs"]) / 60
    commands = "\n".join(f"   {runs[spread.bench]['command']}" for spread in spreads)
    netlists = "; ".join(sorted({spread.netlist for spread in spreads}))
    changed = f", with uncommitted changes in {', '.join(record['changed'])}" if record["changed"] else ""
    title = f"Offset and common-mode error over {samples} mismatch samples"

    # statistics of each figure
    statistics_rows = []
    for spread in [*spreads, signed]:
        seed, value = spread.worst
        if spread.row["name"] == "offset":
            sigma = f"{number_text(spread.verdict.value)} (a)" if spread.verdict.measured else "not measured (a)"
        else:
            sigma = number_text(spread.sigma)
        statistics_rows.append([f"{spread.bench}.{spread.figure}", spread.row.get("unit", ""), len(spread.values),
                                number_text(spread.mean), sigma, number_text(value), seed, len(spread.failed)])

    # each row against its limit
    row_rows = []
    for spread in spreads:
        total = runs[spread.bench]["samples"]
        misses = len(spread.beyond) + len(spread.failed)
        limit = f"{limit_text(spread.row)} {spread.row.get('unit', '')}".strip()
        if spread.row.get("statistic") == "sigma":
            judged = f"sigma of {total} samples"
            verdict = spread.verdict.status
            if spread.verdict.measured:
                verdict += f", sigma {number_text(spread.verdict.value)} {spread.verdict.unit}"
            else:
                verdict += f" ({spread.verdict.fault})"
        else:
            judged = "each sample"
            verdict = f"missed by {misses} of {total} samples" if misses else f"met by all {total} samples"
        row_rows.append([spread.row["name"], limit, judged, f"{len(spread.beyond)} of {total}", verdict])

    failed = [f"{spread.bench}, seeds {', '.join(map(str, spread.failed))}" for spread in spreads if spread.failed]
    failed_text = ("These samples printed no value and are counted as misses: " + "; ".join(failed) + "."
                   if failed else "Every sample printed its figure.")
    offset = next(spread for spread in spreads if spread.row["name"] == "offset")

    offset_unit = offset.row.get("unit", "")
    intro = paragraph(f"""
        The channel's input-referred offset comes from mismatch between the two halves of each inverter stage, and
        its output common-mode error from vref from the finite gain of the CM loops and the mismatch of the
        reference inverters. CI judges the
        offset sigma over 50 samples. This record takes {samples} samples of both figures at tt (0.8 V, 27 C) with
        the kit's mismatch models on every transistor, resistor and capacitor. Sample n uses seed n, so the first
        50 samples are those of CI's offset row. The offset runs on the schematic, where the specification judges
        it, and the CM error on the extracted blocks.""")
    run = paragraph(f"""
        The figures come from commit {record['commit'][:12]}{changed}, simulated on what signoff reports as
        "{netlists}". The commands ran one after the other and took {minutes:.0f} minutes in all, with at most
        {processes(record)} ngspice processes at a time:""")
    corners = paragraph("""
        The cm command also runs the three CI corners without mismatch. Those runs belong to CI's own record and
        are left out here.""")
    sources = paragraph("""
        (a) signoff's own figure for the offset row. The other statistics are computed by sweeps/mismatch.py from
        the figure that each sample printed, with the sample standard deviation as sigma. The worst sample is the
        one of largest magnitude.""")
    unit = signed.row.get("unit", "")
    side = "at or under" if signed.reach <= signed.most else "over"
    magnitude = next(spread for spread in spreads if spread.bench == signed.bench and spread.row is signed.row)
    signed_text = paragraph(f"""
        The cm testbench prints the error both as a magnitude ({magnitude.figure}) and with its sign
        ({signed.figure}). The signed error has a mean of {number_text(signed.mean)} {unit} and a sigma of
        {number_text(signed.sigma)} {unit}, so ``|mean| + {SIGMAS} sigma`` is {number_text(signed.reach)} {unit},
        {side} the {signed.most:g} {unit} of the {signed.row['name']} row. The count of samples beyond
        {signed.most:g} {unit} is judged on the magnitude, while the sigma that a design is sized by is that of
        the signed error, because the magnitude folds both signs onto one side and its sigma reads low.""")
    rows_text = paragraph(f"""
        The offset row bounds the sigma of the samples, so a sample beyond {offset.most:g} {offset_unit} is no miss
        by itself, and the count is given for reference. The CM error row holds at every corner, so every sample
        is held to it here. {failed_text}""")
    rerun = paragraph("""
        You can rerun the whole record with ``make mismatch``. To rewrite this page from the outputs already under
        build/mismatch, use ``make mismatch-doc``.""")
    statistics_table = rst_table(["Figure", "Unit", "Samples", "Mean", "Sigma", "Worst", "Worst seed", "No value"],
                                 statistics_rows)
    row_table = rst_table(["Row", "Limit", "Judged on", "Samples beyond the limit", "Verdict"], row_rows)

    return f"""\
.. Generated by sweeps/mismatch.py from the outputs of make mismatch.
   Rerun it rather than editing this page.

{title}
{"=" * len(title)}

{intro}
Run
---

{run}
.. code-block:: none

{commands}

{corners}
Results
-------

{statistics_table}
{sources}
{signed_text}
{row_table}
{rows_text}
Rerunning
---------

{rerun}"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the mismatch record page from the outputs of make mismatch.")
    parser.add_argument("folder", type=Path, help="the record's folder, build/mismatch")
    parser.add_argument("page", type=Path, help="the page to write, doc/mismatch.rst")
    parser.add_argument("--config", type=Path, default=ROOT / CONFIG, help="the configuration that the record ran")
    arguments = parser.parse_args(argv)
    try:
        _, rows = load_config(arguments.config, ROOT)
        record = read_run(arguments.folder)
        if record["record"] != "mismatch":
            raise RecordError(f"{arguments.folder} holds a {record['record']} record, not a mismatch record")
        runs = {run["name"]: run for run in record["runs"]}
        spreads = []
        for bench, figure, row in FIGURES:
            if bench not in runs:
                raise RecordError(f"{arguments.folder}/run.json has no {bench} run")
            if row not in rows:
                raise RecordError(f"{arguments.config} has no row {row}")
            print(f"mismatch: reading {runs[bench]['samples']} samples of {bench}.{figure}", flush=True)
            spread = read_spread(arguments.folder, runs[bench], figure, rows[row])
            spreads.append(spread)
            seed, value = spread.worst
            print(f"mismatch: {bench}.{figure} worst {value:.4g} at seed {seed}, {len(spread.beyond)} beyond "
                  f"{spread.most:g}, {len(spread.failed)} without a value", flush=True)

        # the signed CM error beside its magnitude
        bench, figure, row = SIGNED
        magnitude = next(spread for spread in spreads if spread.bench == bench and spread.row["name"] == row)
        print(f"mismatch: reading {runs[bench]['samples']} samples of {bench}.{figure}", flush=True)
        signed = read_signed(arguments.folder, runs[bench], figure, magnitude)
        print(f"mismatch: {bench}.{figure} mean {signed.mean:.4g}, sigma {signed.sigma:.4g}, "
              f"|mean| + {SIGMAS} sigma {signed.reach:.4g}", flush=True)
        text = render(record, spreads, signed)
    except RecordError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    arguments.page.write_text(text)
    print(f"mismatch: wrote {arguments.page}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
