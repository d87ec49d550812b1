"""Readers for the outputs of a long record"""

import json
import math
import re
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROW_LINE = re.compile(r"^row (?P<name>\w[\w.+-]*), (?P<status>[^:]+): (?P<detail>.*)$")
DETAIL = re.compile(r"^(?P<value>\S+)(?: (?P<unit>\S+))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+)"
                    r"(?:; (?P<count>\d+) values from \S+ to \S+(?:, (?P<outside>\d+) outside)?)?$")
BOUND = re.compile(r"^at (least|most) (\S+)$")
NETLISTS = re.compile(r"^Not a sign-off\. (?P<words>.+); runs in \S+$")
RUN_KEYS = {"name", "command", "samples", "exit", "seconds", "log", "out"}


class RecordError(Exception):
    pass


@dataclass
class RowResult:
    name: str
    status: str
    value: float = None
    unit: str = ""
    limit: str = ""
    where: str = ""
    count: int = 1
    outside: int = 0
    fault: str = ""

    @property
    def measured(self):
        return self.value is not None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{what}: {text!r} is not finite")
    return value


def read_run(folder):
    """The run.json that sweeps.run writes, checked for every key the documents use."""
    path = Path(folder) / "run.json"
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise RecordError(f"{path} is not JSON: {error}") from None
    if not isinstance(record, dict) or not {"record", "commit", "changed", "runs"} <= record.keys():
        raise RecordError(f"{path} lacks record, commit, changed or runs")
    if not re.fullmatch(r"[0-9a-f]{40}", str(record["commit"])):
        raise RecordError(f"{path}: commit {record['commit']!r} is not a git commit")
    if not record["runs"]:
        raise RecordError(f"{path} holds no runs")
    for run in record["runs"]:
        if not isinstance(run, dict) or not RUN_KEYS <= run.keys():
            raise RecordError(f"{path}: a run lacks one of {', '.join(sorted(RUN_KEYS))}")
        if run["exit"] not in (0, 1):
            raise RecordError(f"{path}: run {run['name']} ended with exit {run['exit']}, so signoff did not finish it")
    return record


def limit_bounds(text):
    """(least, most) from signoff's limit words, such as 'at least 4, at most 6.5'."""
    least = most = None
    for part in text.split(", "):
        found = BOUND.match(part.strip())
        if not found:
            raise RecordError(f"cannot read the limit {text!r}")
        if found[1] == "least":
            least = number(found[2], f"limit {text!r}")
        else:
            most = number(found[2], f"limit {text!r}")
    return least, most


def parse_rows(text, source):
    """Every 'row NAME, STATUS: ...' line that signoff sim prints, by row name."""
    rows = {}
    for line in text.splitlines():
        found = ROW_LINE.match(line.strip())
        if not found:
            continue
        name, status, detail = found["name"], found["status"].strip(), found["detail"].strip()
        if name in rows:
            raise RecordError(f"{source}: row {name} is printed twice")
        if status == "not measured":
            rows[name] = RowResult(name, status, fault=plain_fault(detail))
            continue
        parts = DETAIL.match(detail)
        if not parts:
            raise RecordError(f"{source}: cannot read the line of row {name}: {detail!r}")
        limit_bounds(parts["limit"])
        rows[name] = RowResult(name, status, number(parts["value"], f"{source}: row {name}"), parts["unit"] or "",
                               parts["limit"], parts["where"].strip(), int(parts["count"] or 1), int(parts["outside"] or 0))
    return rows


def plain_fault(text):
    """A fault without the pointer to the run's folder, which is not kept."""
    text = re.sub(r"^\d+ of \d+ runs gave no value: at [^,]+, ", "", text)
    return re.sub(r"; see \S+$", "", text).strip()


def read_log(path, errors="replace"):
    """The text of a run's log or record, or a RecordError that names the file. A simulator's log may hold
    stray bytes, so they are replaced unless errors is "strict"."""
    path = Path(path)
    try:
        return path.read_text(errors=errors)
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise RecordError(f"cannot read {path}: {error.reason} at byte {error.start}") from None


def read_rows(path):
    """The rows of a signoff sim record, which is read strictly."""
    return parse_rows(read_log(path, errors="strict"), Path(path))


def printed(path, name):
    """The values that a run printed as 'name = number' (echo lines), in order."""
    path = Path(path)
    text = read_log(path)
    found = []
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*", line)
        if match:
            found.append(number(match[1], f"{path}: {name}"))
    return found


def rst_table(header, rows):
    """A reStructuredText simple table."""
    cells = [[str(cell) if str(cell) else "-" for cell in row] for row in [header, *rows]]
    if any(len(row) != len(header) for row in cells):
        raise RecordError("a table row has the wrong number of cells")
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(cells[0]), rule, *map(line, cells[1:]), rule]) + "\n"


def load_config(path, root):
    """The [[corner]] tables and [[spec]] rows of a configuration and every file it includes."""
    corners, rows = [], {}

    def visit(path, chain):
        if path.resolve() in chain:
            raise RecordError(f"{path} includes itself")
        try:
            config = tomllib.loads(path.read_text())
        except OSError as error:
            raise RecordError(f"cannot read {path}: {error.strerror}") from None
        except ValueError as error:
            raise RecordError(f"{path}: {error}") from None
        included = config.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            visit(Path(root) / other, (*chain, path.resolve()))
        corners.extend(config.get("corner", []))
        for row in config.get("spec", []):
            if not isinstance(row.get("name"), str) or not isinstance(row.get("figure"), str) or "." not in row["figure"]:
                raise RecordError(f"{path}: a [[spec]] row lacks a name or a figure BENCH.NAME")
            if row["name"] in rows:
                raise RecordError(f"{path}: row {row['name']} is defined twice")
            if "min" not in row and "max" not in row:
                raise RecordError(f"{path}: row {row['name']} has no limit")
            rows[row["name"]] = row

    visit(Path(path), ())
    return corners, rows


def limit_text(row):
    """A row's limit in signoff's words, such as 'at least 4, at most 6.5'."""
    return ", ".join(f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row)


def netlist_words(path):
    """What signoff says it simulated, from the last line of signoff sim."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    found = [match["words"] for match in map(NETLISTS.match, lines) if match]
    if len(found) != 1:
        raise RecordError(f"{path} does not end with signoff's line on the netlists")
    return found[0]


def processes(record):
    """The most ngspice processes that a record's commands allowed, from their -j options."""
    counts = []
    for run in record["runs"]:
        found = re.search(r"(?:^|\s)-j\s+(\d+)(?:\s|$)", run["command"])
        if not found:
            raise RecordError(f"run {run['name']} of the record gives no -j: {run['command']}")
        counts.append(int(found.group(1)))
    return max(counts)


def paragraph(text):
    """Running text refilled to the page width."""
    return textwrap.fill(" ".join(text.split()), width=76, break_on_hyphens=False) + "\n"
