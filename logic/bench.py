"""Decoder testbench and reset test in Icarus."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import LogicError
from .reports import bench_counts

RTL = Path("rtl/bb_testdec.sv")
TESTBENCH = Path("rtl/bb_testdec_tb.sv")
RESET_TEST = Path("rtl/bb_testdec_reset_tb.sv")
NOTED_MISSES = 8


def run_testbench(work, name, sources):
    for source in sources:
        if not source.is_file():
            raise LogicError(f"{name}: no file {source}")

    # compile
    image = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", name, "-o", str(image), *map(str, sources)]
    print(f"logic: compiling {name}", flush=True)
    process = subprocess.run(command, capture_output=True, text=True)
    (work / f"{name}.compile.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise LogicError(f"{name}: iverilog failed with exit {process.returncode}:\n{process.stderr.strip()}")

    # simulate
    print(f"logic: running {name}", flush=True)
    process = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / f"{name}.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        raise LogicError(f"{name}: vvp failed with exit {process.returncode}:\n{process.stderr.strip()}")
    if process.stderr.strip():
        raise LogicError(f"{name}: vvp wrote to stderr:\n{process.stderr.strip()}")
    return process.stdout


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--testbench", type=Path, default=TESTBENCH)
    parser.add_argument("--reset-test", type=Path, default=RESET_TEST)
    options = parser.parse_args(arguments)

    try:
        # check the tools
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise LogicError(f"{tool} is not on PATH")
        work = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
        work.mkdir(parents=True, exist_ok=True)

        # run both benches before judging either
        bench_log = run_testbench(work, "bb_testdec_tb", [options.rtl, options.testbench])
        reset_log = run_testbench(work, "bb_testdec_reset_tb", [options.rtl, options.reset_test])
        bench = bench_counts(bench_log, "bb_testdec_tb", ("checks", "failures"))
        reset = bench_counts(reset_log, "bb_testdec_reset_tb", ("checks", "unknowns", "failures"))
    except LogicError as error:
        print(f"ERROR: {error}", file=sys.stderr, flush=True)
        return 1

    # print the first misses and the figures
    misses = [line for line in (bench_log + reset_log).splitlines() if line.startswith(("FAIL ", "UNKNOWN "))]
    for line in misses[:NOTED_MISSES]:
        print(f"note: {line}")
    if len(misses) > NOTED_MISSES:
        print(f"note: {len(misses) - NOTED_MISSES} more misses in the logs under {work}")
    print(f"note: testbench made {bench['checks']} checks, reset test {reset['checks']}")
    print(f"failures = {bench['failures'] + reset['failures']}")
    print(f"reset_unknowns = {reset['unknowns']}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
