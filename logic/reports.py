"""Readers for the decoder's Icarus, OpenROAD and router output."""

import json
import math
import re

from . import LogicError

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
COUNTER = re.compile(r"^(\w+): (\w+) = (\d+)$")
ENDPOINT = re.compile(r"^timing endpoint (\S+) setup (\S+) hold (\S+)$")
CORNER = re.compile(r"^timing corner (\w+)$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTE_METRIC = "detailedroute__route__drc_errors"

# Note that the worst slack is printed to 4 digits, so it matches the endpoints to half a unit of the last digit.
WORST_TOLERANCE_NS = 6e-5


def bench_counts(text, bench, counters):
    """Counters that a testbench printed, checked against its FAIL and UNKNOWN lines."""
    found = {}
    listed = {"failures": 0, "unknowns": 0}
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("FAIL "):
            listed["failures"] += 1
            continue
        if line.startswith("UNKNOWN "):
            listed["unknowns"] += 1
            continue
        if FINISH.match(line):
            finished = True
            continue
        match = COUNTER.match(line)
        if not match or match.group(1) != bench or match.group(2) not in counters:
            raise LogicError(f"{bench}: cannot parse line {number}: {line!r}")
        if match.group(2) in found:
            raise LogicError(f"{bench}: {match.group(2)} printed twice")
        found[match.group(2)] = int(match.group(3))

    # check the summary against the listed misses
    if not finished:
        raise LogicError(f"{bench}: the run did not reach $finish")
    missing = [name for name in counters if name not in found]
    if missing:
        raise LogicError(f"{bench}: no count of {', '.join(missing)}")
    if found.get("checks", 0) <= 0:
        raise LogicError(f"{bench}: no check was made")
    for name, count in listed.items():
        if name in found and found[name] != count:
            raise LogicError(f"{bench}: {name} = {found[name]} but {count} lines list them")
        if name not in found and count:
            raise LogicError(f"{bench}: {count} {name} listed but not counted")
    return found


def corner_slack(text):
    """Corner name, worst setup and hold slack in ns, and endpoint count from one run of flow/timing.tcl."""
    corner = None
    endpoints = {}
    worst = {}
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("ERROR") or line.startswith("[ERROR") or line.startswith("Error"):
            raise LogicError(f"timing: {line}")
        if line.startswith("worst slack"):
            match = WORST.match(line)
            if not match or match.group(1) in worst:
                raise LogicError(f"timing: cannot parse line {number}: {line!r}")
            worst[match.group(1)] = finite(match.group(2), line)
            continue
        if not line.startswith("timing "):
            continue
        if line == "timing done":
            done = True
            continue
        match = CORNER.match(line)
        if match and corner is None:
            corner = match.group(1)
            continue
        match = ENDPOINT.match(line)
        if match and corner is not None and match.group(1) not in endpoints:
            endpoints[match.group(1)] = (finite(match.group(2), line), finite(match.group(3), line))
            continue
        raise LogicError(f"timing: cannot parse line {number}: {line!r}")

    # require a complete report
    if corner is None or not done:
        raise LogicError("timing: the report is incomplete")
    if not endpoints:
        raise LogicError("timing: no path is timed")
    if set(worst) != {"max", "min"}:
        raise LogicError("timing: the worst setup or hold slack is missing")
    setup = min(slack[0] for slack in endpoints.values())
    hold = min(slack[1] for slack in endpoints.values())
    if abs(setup - worst["max"]) > WORST_TOLERANCE_NS or abs(hold - worst["min"]) > WORST_TOLERANCE_NS:
        raise LogicError(f"timing: worst slack {worst['max']}/{worst['min']} ns differs from the endpoints' "
                         f"{setup}/{hold} ns")
    return corner, setup, hold, len(endpoints)


def finite(text, line):
    try:
        value = float(text)
    except ValueError:
        raise LogicError(f"timing: not a number in {line!r}") from None
    if not math.isfinite(value):
        raise LogicError(f"timing: unconstrained endpoint in {line!r}")
    return value


def route_violations(metrics_text, report_text):
    """Routing DRC violations from the router's metrics, checked against its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise LogicError(f"route metrics are not valid JSON: {error}") from None
    count = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise LogicError(f"route metrics have no count {ROUTE_METRIC}")

    # count the entries of the DRC report
    listed = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    if report_text.strip() and not listed:
        raise LogicError("the DRC report lists no violation type but is not empty")
    if listed != count:
        raise LogicError(f"route metrics give {count} violations but the DRC report lists {listed}")
    return count
