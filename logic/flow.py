"""Decoder through the kit's stock OpenROAD flow."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import LogicError
from .reports import corner_slack, route_violations

CONFIG = Path("flow/config.mk").resolve()
SDC = Path("flow/constraint.sdc").resolve()
TIMING = Path("flow/timing.tcl").resolve()
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")
LOG_TAIL = 30


def tail(path, count=LOG_TAIL):
    lines = path.read_text(errors="replace").splitlines() if path.is_file() else []
    return "\n".join(lines[-count:])


def flow_make(work, *arguments, log=None):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *arguments]
    if log is None:
        process = subprocess.run(command, cwd=work, capture_output=True, text=True)
        if process.returncode != 0:
            raise LogicError(f"make {' '.join(arguments)} failed:\n{process.stderr.strip()}")
        return process.stdout
    with open(log, "w") as handle:
        process = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if process.returncode != 0:
        raise LogicError(f"the flow failed with exit {process.returncode}, last lines of {log}:\n{tail(log)}")
    return None


def flow_variables(work, names):
    """Values of flow variables, as the stock Makefile sets them for this design."""
    text = flow_make(work, "-s", *(f"print-{name}" for name in names))
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise LogicError(f"the flow gives no value for {', '.join(missing)}")
    return values


def require_file(path):
    if not path.is_file():
        raise LogicError(f"the flow wrote no {path}")
    return path


def read_file(path):
    return require_file(path).read_text()


def main():
    try:
        # check the tools and the flow
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise LogicError(f"{tool} is not on PATH")
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not (Path(flow_home) / "Makefile").is_file():
            raise LogicError("FLOW_HOME does not name the stock flow")
        for path in (CONFIG, SDC, TIMING):
            if not path.is_file():
                raise LogicError(f"no file {path}")

        # start from an empty folder, so no earlier result is read
        work = (Path(os.environ.get("SIGNOFF_DIR") or "build") / "flow").resolve()
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        # route the decoder
        print(f"flow: running the stock flow in {work}", flush=True)
        flow_make(work, log=work / "make.log")
        names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        variables = flow_variables(work, names)
        results = Path(variables["RESULTS_DIR"][0])
        logs = Path(variables["LOG_DIR"][0])
        reports = Path(variables["REPORTS_DIR"][0])

        # count the routing violations
        print("flow: reading the router's violations", flush=True)
        violations = route_violations(read_file(logs / "5_2_route.json"), read_file(reports / "5_route_drc.rpt"))

        # time the routed design one corner at a time
        slacks = []
        for corner in CORNERS:
            print(f"flow: timing the routed design at the {corner} corner", flush=True)
            environment = dict(os.environ, TIMING_CORNER=corner,
                               TIMING_LIBS=" ".join(variables[f"{corner.upper()}_LIB_FILES"]),
                               TIMING_ODB=str(results / "6_final.odb"), TIMING_SDC=str(SDC),
                               TIMING_SPEF=str(results / "6_final.spef"))
            for name in ("TIMING_ODB", "TIMING_SPEF"):
                require_file(Path(environment[name]))
            log = work / f"timing_{corner}.log"
            process = subprocess.run(["openroad", "-no_init", "-exit", str(TIMING)], cwd=work, env=environment,
                                     capture_output=True, text=True)
            log.write_text(process.stdout + process.stderr)
            if process.returncode != 0:
                raise LogicError(f"timing at {corner} failed with exit {process.returncode}:\n{tail(log)}")
            name, setup, hold, count = corner_slack(process.stdout)
            if name != corner:
                raise LogicError(f"timing at {corner} reports corner {name}")
            slacks.append((corner, setup, hold, count))
    except LogicError as error:
        print(f"ERROR: {error}", file=sys.stderr, flush=True)
        return 1

    # print every corner's slack under one name, so each is judged
    print(f"violations = {violations}")
    for corner, setup, hold, count in slacks:
        print(f"note: {corner} corner, {count} endpoints, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    for corner, setup, hold, count in slacks:
        print(f"setup_slack_ns = {setup:.4f}")
    for corner, setup, hold, count in slacks:
        print(f"hold_slack_ns = {hold:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
