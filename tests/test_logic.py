"""Known-answer tests of the decoder's logic bench and flow readers."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from logic import LogicError
from logic.reports import corner_slack, route_violations, bench_counts

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BENCH_COUNTERS = ("checks", "failures")
RESET_COUNTERS = ("checks", "unknowns", "failures")


def read_case(name):
    return (CASES / name).read_text()


def timing_report(endpoints, corner="slow", worst=None, done=True):
    lines = [f"timing corner {corner}"]
    lines += [f"timing endpoint {name} setup {setup} hold {hold}" for name, setup, hold in endpoints]
    if worst is None:
        worst = (min(setup for _, setup, _ in endpoints), min(hold for _, _, hold in endpoints))
    lines += [f"worst slack max {worst[0]:.4f}", f"worst slack min {worst[1]:.4f}"]
    if done:
        lines.append("timing done")
    return "\n".join(lines) + "\n"


# testbench logs

def test_bench_log_known_counts():
    counts = bench_counts(read_case("logic_bench_two_failures.log"), "bb_testdec_tb", BENCH_COUNTERS)
    assert counts == {"checks": 224, "failures": 2}


def test_reset_log_known_counts():
    counts = bench_counts(read_case("logic_reset_floating.log"), "bb_testdec_reset_tb", RESET_COUNTERS)
    assert counts == {"checks": 5, "unknowns": 3, "failures": 1}


@pytest.mark.parametrize("old, new, message", [
    ("bb_testdec_tb: failures = 2\n", "", "no count of failures"),
    ("$finish called", "stopped", "cannot parse line 5"),
    ("rtl/bb_testdec_tb.sv:80: $finish called at 320000 (1ps)\n", "", "did not reach $finish"),
    ("failures = 2", "failures = 1", "failures = 1 but 2 lines list them"),
    ("checks = 224", "checks = 0", "no check was made"),
    ("failures = 2\n", "failures = 2\nbb_testdec_tb: failures = 2\n", "failures printed twice"),
    ("failures = 2", "failures = two", "cannot parse line 4"),
    ("bb_testdec_tb: checks", "bb_testdec_reset_tb: checks", "cannot parse line 3"),
])
def test_garbled_bench_log_fails(old, new, message):
    text = read_case("logic_bench_two_failures.log")
    assert old in text
    with pytest.raises(LogicError, match=message.replace("$", r"\$")):
        bench_counts(text.replace(old, new), "bb_testdec_tb", BENCH_COUNTERS)


def test_uncounted_unknowns_fail():
    text = read_case("logic_bench_two_failures.log")
    with pytest.raises(LogicError, match="1 unknowns listed but not counted"):
        bench_counts("UNKNOWN at power-up: output bit 0 is x\n" + text, "bb_testdec_tb", BENCH_COUNTERS)


def test_empty_log_fails():
    with pytest.raises(LogicError, match="did not reach"):
        bench_counts("", "bb_testdec_tb", BENCH_COUNTERS)


# timing reports

def test_timing_known_slack():
    assert corner_slack(read_case("logic_timing_slow.log")) == ("slow", 11.392941, 8.406748, 6)


@pytest.mark.parametrize("order", [1, -1])
def test_timing_worst_in_both_orders(order):
    endpoints = [("sel_cm1", 2.5, 0.75), ("sel_cm2", -0.125, 1.5), ("sel_vref", 5.0, 3.0)][::order]
    assert corner_slack(timing_report(endpoints, corner="fast")) == ("fast", -0.125, 0.75, 3)


@pytest.mark.parametrize("text, message", [
    (timing_report([("sel_cm1", "INF", 1.0)], worst=(1.0, 1.0)), "unconstrained endpoint"),
    (timing_report([("sel_cm1", 2.0, 1.0)], done=False), "incomplete"),
    ("timing corner slow\nworst slack max 1.0\nworst slack min 1.0\ntiming done\n", "no path is timed"),
    (timing_report([("sel_cm1", 2.0, 1.0)], worst=(2.0, 0.5)), "differs from the endpoints"),
    (timing_report([("sel_cm1", 2.0, 1.0)], worst=(4.0, 1.0)), "differs from the endpoints"),
    (timing_report([("sel_cm1", 2.0, 1.0)]).replace("worst slack min 1.0000\n", ""), "worst setup or hold"),
    (timing_report([("sel_cm1", 2.0, 1.0)]).replace("hold 1.0", "hold"), "cannot parse line 2"),
    (timing_report([("sel_cm1", 2.0, 1.0)]).replace("1.0000", "1.0 ns"), "cannot parse line 4"),
    ("ERROR: check_setup reports unconstrained endpoints or missing constraints\n", "check_setup"),
    ("", "incomplete"),
])
def test_garbled_timing_fails(text, message):
    with pytest.raises(LogicError, match=message):
        corner_slack(text)


# routing violations

def test_route_known_violations():
    metrics = json.dumps({"detailedroute__route__drc_errors": 2})
    assert route_violations(metrics, read_case("logic_route_drc_two.rpt")) == 2
    assert route_violations(json.dumps({"detailedroute__route__drc_errors": 0}), "") == 0


@pytest.mark.parametrize("metrics, report, message", [
    ('{"detailedroute__route__drc_errors": 1}', "violation count follows\n", "not empty"),
    ('{"detailedroute__route__drc_errors": 3}', "logic_route_drc_two.rpt", "3 violations but the DRC report lists 2"),
    ('{"detailedroute__route__drc_errors": 0}', "logic_route_drc_two.rpt", "0 violations but the DRC report lists 2"),
    ('{"detailedroute__route__drc_errors": "0"}', "", "no count"),
    ('{"globalroute__antenna_diodes_count": 0}', "", "no count"),
    ('{"detailedroute__route__drc_errors": 0', "", "not valid JSON"),
])
def test_garbled_route_fails(metrics, report, message):
    text = read_case(report) if report.endswith(".rpt") else report
    with pytest.raises(LogicError, match=message):
        route_violations(metrics, text)


# the bench on the real RTL and on broken copies

def run_bench(tmp_path, *arguments, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    if path is not None:
        environment["PATH"] = path
    process = subprocess.run([sys.executable, "-m", "logic.bench", *map(str, arguments)], cwd=ROOT,
                             env=environment, capture_output=True, text=True)
    print(f"logic.bench {' '.join(map(str, arguments))}: exit {process.returncode}")
    print(process.stdout + process.stderr)
    figures = dict(line.split(" = ") for line in process.stdout.splitlines() if " = " in line
                   and not line.startswith("note:"))
    return process, {name: int(value) for name, value in figures.items()}


def test_bench_passes_on_the_rtl(tmp_path):
    process, figures = run_bench(tmp_path)
    assert process.returncode == 0
    assert figures == {"failures": 0, "reset_unknowns": 0}


def test_bench_counts_swapped_codes(tmp_path):
    # codes 10 and 11 are each checked 8 times, with 4 of their 6 outputs wrong
    rtl = tmp_path / "bb_testdec.sv"
    text = (ROOT / "rtl/bb_testdec.sv").read_text()
    text = text.replace("sel_cm1  = t1 & ~t0", "sel_cm1  = SWAP").replace("sel_cm2  = t1 & t0", "sel_cm2  = t1 & ~t0")
    rtl.write_text(text.replace("SWAP", "t1 & t0"))
    process, figures = run_bench(tmp_path, "--rtl", rtl)
    assert process.returncode == 0
    assert figures == {"failures": 64, "reset_unknowns": 0}


def test_reset_test_sees_floating_pads(tmp_path):
    # without the pull-downs every output of all 5 checks is unknown
    harness = tmp_path / "bb_testdec_reset_tb.sv"
    harness.write_text((ROOT / "rtl/bb_testdec_reset_tb.sv").read_text().replace("tri0", "wire"))
    process, figures = run_bench(tmp_path, "--reset-test", harness)
    assert process.returncode == 0
    assert figures == {"failures": 5, "reset_unknowns": 30}


def test_bench_fails_on_a_compile_error(tmp_path):
    rtl = tmp_path / "bb_testdec.sv"
    rtl.write_text((ROOT / "rtl/bb_testdec.sv").read_text().replace("endmodule", ""))
    process, figures = run_bench(tmp_path, "--rtl", rtl)
    assert process.returncode != 0
    assert "iverilog failed" in process.stderr
    assert not figures


def test_bench_fails_on_a_missing_file(tmp_path):
    process, figures = run_bench(tmp_path, "--testbench", tmp_path / "absent.sv")
    assert process.returncode != 0
    assert "no file" in process.stderr
    assert not figures


def test_bench_fails_without_icarus(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    os.symlink(shutil.which("vvp"), tools / "vvp")
    process, figures = run_bench(tmp_path, path=str(tools))
    assert process.returncode != 0
    assert "iverilog is not on PATH" in process.stderr
    assert not figures


def test_flow_fails_without_the_stock_flow(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "nokit"))
    process = subprocess.run([sys.executable, "-m", "logic.flow"], cwd=ROOT, env=environment,
                             capture_output=True, text=True)
    print(process.stdout + process.stderr)
    assert process.returncode != 0
    assert "FLOW_HOME does not name the stock flow" in process.stderr
    assert not (tmp_path / "flow").exists()
