#!/usr/bin/env python3
"""Results tables of the README and the datasheet"""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

START = "<!-- results table: written by doc/results_table.py -->"
END = "<!-- end of results table -->"
OWN_START = "<!-- own rows table: written by doc/results_table.py -->"
OWN_END = "<!-- end of own rows table -->"
UNIT_START = "<!-- unit table: written by doc/results_table.py -->"
SHEET_START = "<!-- characteristics table: written by doc/results_table.py -->"
SHEET_END = "<!-- end of characteristics table -->"
UNIT_END = "<!-- end of unit table -->"
CORNERS = ("tt", "slow", "fast")
UNIT_FIGURES = (
    ("unit_current_ua", "supply current at the trip point", "uA"),
    ("unit_noise_nv", "input-referred noise at 100 kHz", "nV/rtHz"),
    ("unit_trip_v", "trip point", "V"),
    ("unit_gain", "intrinsic gain G/Go", ""),
    ("unit_g_us", "G = gmn + gmp", "uS"),
    ("unit_sigma_instance_mv", "trip-point sigma drawn once per instance", "mV"),
    ("unit_sigma_area_mv", "trip-point sigma of the area term", "mV"),
)


def fail(message):
    print(f"ERROR: {message}", file=sys.stderr)
    sys.exit(1)


def read_rows(limits_path):
    with open(limits_path, "rb") as handle:
        limits = tomllib.load(handle)
    rows = limits.get("spec")
    if not rows:
        fail(f"{limits_path} has no [[spec]] rows")
    return rows


def read_values(values_path):
    values = {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            fail(f"{values_path} lacks the columns row, where, value and netlist")
        for record in reader:
            try:
                number = float(record["value"])
            except ValueError:
                fail(f"{values_path}: value {record['value']!r} of row {record['row']} is not a number")
            corner = record["where"].split(",")[0].strip()
            values.setdefault(record["row"], {}).setdefault(corner, []).append(number)
            values[record["row"]]["netlist"] = record["netlist"]
    return values


def read_status(table_path):
    # take each row's verdict from signoff's own table, matched by its description
    status = {}
    for line in pathlib.Path(table_path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            status[cells[0]] = cells[7]
    if not status:
        fail(f"{table_path} holds no result rows")
    return status


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"{row['min']:g} min")
    if "max" in row:
        parts.append(f"{row['max']:g} max")
    return ", ".join(parts)


def corner_text(numbers, mark=""):
    if not numbers:
        return "not measured"
    if f"{min(numbers):.4g}" == f"{max(numbers):.4g}":
        return f"{numbers[0]:.4g}{mark}"
    return f"{min(numbers):.4g} to {max(numbers):.4g}{mark}"


def printed_values(spec_folder, figure, corner, logs=("run.log", "post.log", "command.log")):
    # read what a bench printed, for figures that signoff does not record
    bench, _, name = figure.partition(".")
    numbers = []
    for log in logs:
        path = spec_folder / bench / corner / log
        if path.is_file():
            for line in path.read_text().splitlines():
                found = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*", line)
                if found:
                    try:
                        numbers.append(float(found.group(1)))
                    except ValueError:
                        pass
    return numbers


# the view that each bench simulates: every leaf extracted, joined by the testbenches' wires, unless named here
VIEWS = {"logic": "RTL in Icarus", "flow": "routed decoder"}
ROW_VIEWS = {"hd3": "model", "model_gain": "model and extracted blocks"}


def view(row):
    if row["name"] in ROW_VIEWS:
        return ROW_VIEWS[row["name"]]
    return VIEWS.get(row["figure"].partition(".")[0], "extracted blocks")


def table(rows, values, status, spec_folder):
    lines = ["| Row | Limit | Unit | tt | slow | fast | View | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        row_values = values.get(row["name"], {})
        corners = ("tt",) if "samples" in row else row.get("corners", CORNERS)
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
            elif row_values.get(corner):
                cells.append(corner_text(row_values[corner]))
            else:
                printed = printed_values(spec_folder, row["figure"], corner)
                cells.append(corner_text(printed, " (a)") if printed else "not measured")
        verdict = status.get(row.get("about", ""), "not in the run")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {view(row)} | {verdict} |")
    return "\n".join(lines)


# rows of the datasheet, with the conditions and the view that each was simulated on
SHEET_ROWS = (
    ("gain", "closed-loop gain at 10 kHz", "extracted blocks"),
    ("bandwidth", "-3 dB bandwidth", "extracted blocks"),
    ("noise", "input noise density at 100 kHz", "extracted blocks"),
    ("cm_error", "output CM error from Vref", "extracted blocks"),
    ("offset", "input offset sigma, 50 samples at tt", "extracted blocks"),
    ("test_bus", "test pin error, each code", "extracted blocks"),
    ("power", "supply power at 0.8 V, 27 C", "extracted blocks"),
    ("function", "gain of a 100 kHz tone at 400 mVppd", "extracted blocks"),
    ("pm_differential", "differential phase margin, each code", "extracted blocks"),
    ("pm_cm_stage1", "stage-1 CM phase margin, each code", "extracted blocks"),
    ("pm_cm_stage2", "stage-2 CM phase margin, each code", "extracted blocks"),
    ("cm_outer_loop", "outer CM loop peak, each code", "extracted blocks"),
    ("startup", "settling after the supply ramp", "extracted blocks"),
    ("model_gain", "model gain minus transistor gain", "model and extracted blocks"),
    ("hd3", "HD3 at 400 mVppd and 100 kHz", "model"),
)


def sheet_cell(value):
    return f"{value:.4g}" if value is not None else ""


def sheet_table(rows, values, spec_folder):
    by_name = {row["name"]: row for row in rows}
    lines = ["| Parameter | Min | Typ | Max | Unit | Limit | Source |", "|---|---|---|---|---|---|---|"]
    for name, description, source in SHEET_ROWS:
        row = by_name.get(name)
        if row is None:
            fail(f"the datasheet row {name} is in no configuration read")
        row_values = values.get(name, {})
        corners = ("tt",) if "samples" in row else row.get("corners", CORNERS)
        found = {corner: row_values.get(corner) or printed_values(spec_folder, row["figure"], corner)
                 for corner in corners}
        everything = [number for numbers in found.values() for number in numbers]
        if not everything:
            lines.append(f"| {description} | | not measured | | {row.get('unit', '')} | {limit_text(row)} | {source} |")
            continue

        # typical is the tt figure on the side of the limit
        typical = found.get("tt") or []
        typ = (max(typical) if "max" in row else min(typical)) if typical else None
        low, high = (min(everything), max(everything)) if len(everything) > 1 else (None, None)
        lines.append(f"| {description} | {sheet_cell(low)} | {sheet_cell(typ)} | {sheet_cell(high)} | "
                     f"{row.get('unit', '')} | {limit_text(row)} | {source} |")
    return "\n".join(lines) + "\n"


def unit_table(spec_folder):
    lines = ["| Figure | Unit | tt | slow | fast |", "|---|---|---|---|---|"]
    for name, description, unit in UNIT_FIGURES:
        cells = []
        for corner in CORNERS:
            numbers = printed_values(spec_folder, f"sizing.{name}", corner, logs=("command.log",))
            cells.append(f"{numbers[-1]:.4g}" if numbers else "not measured")
        lines.append(f"| {description} (`{name}`) | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def replace_between(text, start, end, body, readme):
    if start not in text or end not in text:
        fail(f"{readme} lacks the markers {start}")
    pattern = re.compile(re.escape(start) + ".*?" + re.escape(end), re.S)
    return pattern.sub(lambda _: start + "\n" + body + end, text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default="signoff/baseband.limits.toml")
    parser.add_argument("--config", default="signoff/baseband.toml")
    parser.add_argument("--run", default="build/signoff/baseband", help="folder of a signoff run")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    arguments = parser.parse_args()

    # read the run and the limits
    spec_folder = pathlib.Path(arguments.run) / "spec"
    for needed in (spec_folder / "values.csv", spec_folder / "table.md", pathlib.Path(arguments.limits),
                   pathlib.Path(arguments.config)):
        if not needed.is_file():
            fail(f"{needed} is missing; run signoff first")
    rows = read_rows(arguments.limits)
    own_rows = read_rows(arguments.config)
    values = read_values(spec_folder / "values.csv")
    status = read_status(spec_folder / "table.md")

    # replace the tables between their markers
    readme = pathlib.Path(arguments.readme)
    text = readme.read_text()
    body = table(rows, values, status, spec_folder) + "\n"
    if " (a) |" in body:
        body += "\n(a) printed by the testbench but not judged by signoff, because a run of the row gave no value; signoff/pending says why.\n"
    text = replace_between(text, START, END, body, readme)
    text = replace_between(text, OWN_START, OWN_END, table(own_rows, values, status, spec_folder) + "\n", readme)
    text = replace_between(text, UNIT_START, UNIT_END, unit_table(spec_folder), readme)
    readme.write_text(text)
    print(f"results table: {len(rows)} rows written to {readme}")

    # the datasheet's characteristics
    sheet = pathlib.Path(arguments.datasheet)
    sheet_text = replace_between(sheet.read_text(), SHEET_START, SHEET_END,
                                 sheet_table(rows + own_rows, values, spec_folder), sheet)
    sheet.write_text(sheet_text)
    print(f"results table: {len(SHEET_ROWS)} characteristics written to {sheet}")


if __name__ == "__main__":
    main()
