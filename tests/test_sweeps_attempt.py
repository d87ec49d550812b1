"""Design attempt summary"""

import math

import pytest

from sweeps import attempt
from sweeps.records import RecordError

STAB_FIGURES = ("pm_dm_deg", "pm_cm1_deg", "pm_cm2_deg", "cm_outer_peak_db")


def write_samples(folder, values):
    for seed, value in values.items():
        sample = folder / "spec" / "cm" / f"tt_sample_{seed}"
        sample.mkdir(parents=True)
        text = "" if value is None else f"err_pct = {abs(value)}\nerr_signed_pct = {value}\nstage1_err_pct = 0.5\n"
        (sample / "run.log").write_text(text)
    (folder / "spec" / "cm" / "tt").mkdir(parents=True)


def write_stab(folder, corner, cases):
    """A stab post log at one corner, with {case: {figure: value}}."""
    run = folder / "spec" / "stab" / corner
    run.mkdir(parents=True)
    lines = []
    for case, figures in cases.items():
        lines.append(f"note: read {run}/stab_{case}.txt: 181 points, frequency 10 Hz to 1e+10 Hz")
        lines += [f"{name} = {value}" for name, value in figures.items()]
    (run / "post.log").write_text("\n".join(lines) + "\n")


def stab_cases(dm=60.0, cm1=61.0, cm2=62.0, peak=-7.0):
    return {case: {"pm_dm_deg": dm, "pm_cm1_deg": cm1, "pm_cm2_deg": cm2, "cm_outer_peak_db": peak}
            for case in ("00", "01", "10", "11", "10_1p", "11_1p")}


def write_cells(tree, load=("66e-6", "66e-6")):
    """Stage, core and channel cells with known counts: stage 1 twice stage 2 in every position."""
    cells = tree / "cells"
    cells.mkdir(parents=True)
    pins = {"1": "om ip", "1b": "op im", "6": "om g6", "6b": "op g6", "2": "cm op", "2b": "cm om", "3": "cm cm",
            "4": "feed cm", "5": "feed feed", "7": "feed vref"}
    for stage, scale in (("bb_stage1", 2), ("bb_stage2", 1)):
        lines = [f".subckt {stage} ip im op om cm feed g6 vref vdd vss"]
        for number, (position, nodes) in enumerate(pins.items(), 1):
            lines += [f"XI{position.upper()}_{index} {nodes} vdd vss sg13g2_inv_1" for index in range(number * scale)]
        lines.append(".ends")
        (cells / f"{stage}.spice").write_text("\n".join(lines) + "\n")
    (cells / "bb_ota.spice").write_text(".subckt bb_ota ip im op om vref vdd vss\n"
                                        "Xstage1 ip im o1p o1m cm1 feed1 g61 vref vdd vss bb_stage1\n"
                                        "Xstage2 o1p o1m op om cm2 feed2 g62 vref vdd vss bb_stage2\n.ends\n")
    (tree / "benches").mkdir()
    (tree / "benches" / "bb_channel_wires.spice").write_text(
        ".subckt bb_channel inp inm outp outm vdd vss\n"
        "Xcore ip im outp outm vref vdd vss bb_ota\nXvref vref vdd vss bb_vref\n"
        "Xnetwork inp ip outp outm vss bb_network\n.ends\n")
    (cells / "bb_network.spice").write_text(
        ".subckt bb_network inp ip outp outm vss\n"
        "XRin_p inp ip rppd w=1e-6 l=10e-6\nXRf_p1 ip mid rppd w=1e-6 l=10e-6\nXRf_p2 mid outm rppd w=1e-6 l=10e-6\n"
        "XCf_p ip outm cap_cmim w=32.5e-6 l=32.5e-6\n"
        f"XCload_p outp vss cap_cmim w={load[0]} l={load[1]}\nXCload_m outm vss cap_cmim w={load[0]} l={load[1]}\n"
        ".ends\n")


# figures read from a log

def test_a_figure_printed_once_is_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("p_avg               =  2.929853e-04 from=  1.000000e-05 to=  2.000000e-05\np_uw = 292.985\n")
    assert attempt.figure(log, "p_uw") == 292.985
    with pytest.raises(RecordError, match="cannot read the line"):
        attempt.figure(log, "p_avg")


@pytest.mark.parametrize("text, message", [
    ("vn_10k_nv = 80\n", "prints no vn_nv"),
    ("vn_nv = 45.1\nvn_nv = 45.2\n", "prints vn_nv 2 times"),
    ("vn_nv = 45.1 nV\n", "cannot read the line"),
    ("vn_nv = 4x5\n", "is not a number"),
    ("vn_nv = nan\n", "is not finite"),
])
def test_a_missing_doubled_or_garbled_figure_fails(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(RecordError, match=message):
        attempt.figure(log, "vn_nv")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        attempt.figure(tmp_path / "run.log", "vn_nv")


def test_a_bench_must_have_run_once(tmp_path):
    (tmp_path / "spec" / "func" / "slow_vin_peak_0.1").mkdir(parents=True)
    assert attempt.only_run(tmp_path, "func").name == "slow_vin_peak_0.1"
    (tmp_path / "spec" / "func" / "slow_vin_peak_0.2").mkdir()
    with pytest.raises(RecordError, match="holds 2 runs, not one"):
        attempt.only_run(tmp_path, "func")
    with pytest.raises(RecordError, match="holds 0 runs, not one"):
        attempt.only_run(tmp_path, "ac")


# signoff's verdict on a run

def test_a_missed_row_keeps_the_run(tmp_path):
    log = tmp_path / "power.log"
    log.write_text("row power, missed on the schematic: 990.184 uW (at most 300) at tt vdd=0.9\n")
    rows = attempt.check_run("power", 1, log)
    assert attempt.missed(rows) == ["power at tt vdd=0.9"]


@pytest.mark.parametrize("code, text, message", [
    (1, "row power, met on the schematic: 290 uW (at most 300) at tt\n", "exit 1 and no missed row"),
    (2, "row power, met on the schematic: 290 uW (at most 300) at tt\n", "exit 2"),
    (1, "row power, not measured: 1 of 1 runs gave no value: at tt, no p_uw; see x\n", "a simulation failed"),
    (1, "row power, met on the schematic: 290 uW (at most 300) at tt\n"
        "row power, met on the schematic: 290 uW (at most 300) at tt\n", "printed twice"),
])
def test_a_failed_simulation_stops_the_attempt(tmp_path, code, text, message):
    log = tmp_path / "power.log"
    log.write_text(text)
    with pytest.raises(RecordError, match=message):
        attempt.check_run("power", code, log)


# counts of the candidate

def test_the_counts_come_from_the_cells(tmp_path):
    write_cells(tmp_path)
    lines = attempt.counts(tmp_path)
    assert "count_s1_i1 = 2" in lines and "count_s1_i3 = 14" in lines and "count_s1_i7 = 20" in lines
    assert "count_s2_i1 = 1" in lines and "count_s2_i5 = 9" in lines and "count_s2_i6b = 4" in lines
    assert len(lines) == 21 and lines[-1] == "load_side_um = 66"


def test_a_load_that_is_not_square_fails(tmp_path):
    write_cells(tmp_path, load=("66e-6", "60e-6"))
    with pytest.raises(RecordError, match="66 um by 60 um, not square"):
        attempt.counts(tmp_path)


def test_a_cell_that_cannot_be_read_fails(tmp_path):
    write_cells(tmp_path)
    (tmp_path / "cells" / "bb_stage2.spice").unlink()
    with pytest.raises(RecordError, match="cannot read the counts"):
        attempt.counts(tmp_path)


# level of the func tone

def test_the_first_level_comes_from_the_gain():
    assert attempt.first_level(20.0) == pytest.approx(0.02)
    assert attempt.first_level(0.0) == pytest.approx(0.2)


def test_the_second_level_scales_with_the_first_swing():
    assert attempt.next_level(0.1, 0.5) == pytest.approx(0.08)
    assert attempt.next_level(0.1, 0.32) == pytest.approx(0.125)
    with pytest.raises(RecordError, match="cannot be scaled"):
        attempt.next_level(0.1, 0.0)


def test_a_second_run_off_the_level_fails():
    attempt.check_level(0.407, "func")
    attempt.check_level(0.393, "func")
    with pytest.raises(RecordError, match="409.0 mVppd, more than 2% from 400 mVppd"):
        attempt.check_level(0.409, "func")
    with pytest.raises(RecordError, match="391.0 mVppd"):
        attempt.check_level(0.391, "func")


# margins of the stab runs

@pytest.mark.parametrize("low, high", [("slow", "fast"), ("fast", "slow")])
def test_the_thinnest_margin_and_highest_peak_are_found(tmp_path, low, high):
    write_stab(tmp_path, "tt", stab_cases())
    cases = stab_cases()
    cases["10"]["pm_cm2_deg"] = 48.5
    cases["01"]["cm_outer_peak_db"] = -4.25
    write_stab(tmp_path, low, cases)
    cases = stab_cases()
    cases["11"]["pm_dm_deg"] = 50.5
    cases["00"]["cm_outer_peak_db"] = -5.5
    write_stab(tmp_path, high, cases)
    values = attempt.stab_figures(tmp_path, ("tt", low, high))
    lines = attempt.stab_lines(values)
    assert lines == ["pm_min_deg = 48.5", "pm_min_loop = pm_cm2_deg", f"pm_min_corner = {low}", "pm_min_case = 10",
                     "cm_outer_peak_db = -4.25", f"cm_outer_peak_corner = {low}", "cm_outer_peak_case = 01"]


def test_a_light_pin_case_can_give_the_thinnest_margin(tmp_path):
    cases = stab_cases()
    cases["10"]["pm_cm1_deg"] = 50.0
    cases["10_1p"]["pm_cm1_deg"] = 47.5
    cases["11_1p"]["cm_outer_peak_db"] = -6.0
    write_stab(tmp_path, "slow", cases)
    lines = attempt.stab_lines(attempt.stab_figures(tmp_path, ("slow",)))
    assert lines == ["pm_min_deg = 47.5", "pm_min_loop = pm_cm1_deg", "pm_min_corner = slow", "pm_min_case = 10_1p",
                     "cm_outer_peak_db = -6", "cm_outer_peak_corner = slow", "cm_outer_peak_case = 11_1p"]


def test_signoff_rows_must_agree_with_the_post_logs(tmp_path):
    cases = stab_cases()
    cases["01"]["pm_cm1_deg"] = 52.0
    write_stab(tmp_path, "tt", cases)
    values = attempt.stab_figures(tmp_path, ("tt",))
    rows = {"pm_differential": 60.0, "pm_cm_stage1": 52.0, "pm_cm_stage2": 62.0, "cm_outer_loop": -7.0}
    text = "".join(f"row {row}, met on the schematic: {value} deg (at least 45) at tt\n" for row, value in rows.items())
    log = tmp_path / "stab.log"
    log.write_text(text)
    attempt.check_stab_rows(attempt.check_run("stab", 0, log), values, log)
    log.write_text(text.replace(": 52.0 deg", ": 61.0 deg"))
    with pytest.raises(RecordError, match="row pm_cm_stage1 reads 61, the post logs give 52"):
        attempt.check_stab_rows(attempt.check_run("stab", 0, log), values, log)
    log.write_text(text.replace("row cm_outer_loop", "row other"))
    with pytest.raises(RecordError, match="no line for row cm_outer_loop"):
        attempt.check_stab_rows(attempt.check_run("stab", 0, log), values, log)


@pytest.mark.parametrize("case", ["11", "10_1p", "11_1p"])
def test_a_case_without_a_margin_fails(tmp_path, case):
    cases = stab_cases()
    del cases[case]["pm_cm1_deg"]
    write_stab(tmp_path, "slow", cases)
    with pytest.raises(RecordError, match=f"no pm_cm1_deg in case {case} at slow"):
        attempt.stab_figures(tmp_path, ("slow",))


def test_a_doubled_or_garbled_margin_fails(tmp_path):
    write_stab(tmp_path, "tt", stab_cases())
    post = tmp_path / "spec" / "stab" / "tt" / "post.log"
    text = post.read_text()
    post.write_text(text + "pm_dm_deg = 59\n")
    with pytest.raises(RecordError, match="pm_dm_deg is printed 2 times for case 11_1p"):
        attempt.stab_figures(tmp_path, ("tt",))
    post.write_text(text.replace("pm_dm_deg = 60.0", "pm_dm_deg = 6o"))
    with pytest.raises(RecordError, match="is not a number"):
        attempt.stab_figures(tmp_path, ("tt",))


def test_a_missing_corner_fails(tmp_path):
    write_stab(tmp_path, "tt", stab_cases())
    with pytest.raises(RecordError, match="cannot read"):
        attempt.stab_figures(tmp_path, ("tt", "fast"))


# output CM error over the samples

def test_the_signed_statistics_and_the_4_sigma_bound():
    lines = attempt.cm_lines({1: -1.0, 2: -3.0, 3: -5.0})
    assert lines == ["cm_samples = 3", "cm_beyond = 1", "cm_beyond_seeds = 3", "cm_worst_pct = -5", "cm_worst_seed = 3",
                     "cm_mean_pct = -3", "cm_sigma_pct = 2", "cm_4sigma_pct = 11"]
    lines = attempt.cm_lines({4: 1.0, 7: 3.0})
    assert "cm_mean_pct = 2" in lines and "cm_beyond = 0" in lines and "cm_beyond_seeds = none" in lines
    assert f"cm_sigma_pct = {math.sqrt(2):.4g}" in lines and f"cm_4sigma_pct = {2 + 4 * math.sqrt(2):.4g}" in lines


def test_the_samples_give_their_signed_errors(tmp_path):
    write_samples(tmp_path, {1: 1.0, 2: -4.5, 3: 2.0, 4: -0.5})
    errors = attempt.sample_errors(tmp_path, 4)
    assert errors == {1: 1.0, 2: -4.5, 3: 2.0, 4: -0.5}
    lines = attempt.cm_lines(errors)
    assert "cm_worst_pct = -4.5" in lines and "cm_worst_seed = 2" in lines
    assert "cm_beyond = 1" in lines and "cm_beyond_seeds = 2" in lines and "cm_mean_pct = -0.5" in lines


def test_a_sample_without_its_figure_fails(tmp_path):
    write_samples(tmp_path, {1: 1.0, 2: None})
    with pytest.raises(RecordError, match="prints no err_pct"):
        attempt.sample_errors(tmp_path, 2)


def test_a_sample_without_its_sign_fails(tmp_path):
    write_samples(tmp_path, {1: 1.0, 2: 2.0})
    (tmp_path / "spec" / "cm" / "tt_sample_2" / "run.log").write_text("err_pct = 2.0\n")
    with pytest.raises(RecordError, match="prints no err_signed_pct"):
        attempt.sample_errors(tmp_path, 2)


def test_a_sign_that_disagrees_with_the_magnitude_fails(tmp_path):
    write_samples(tmp_path, {1: 1.0, 2: 2.0})
    (tmp_path / "spec" / "cm" / "tt_sample_2" / "run.log").write_text("err_pct = 2.0\nerr_signed_pct = -2.5\n")
    with pytest.raises(RecordError, match="is not err_pct 2 with a sign"):
        attempt.sample_errors(tmp_path, 2)


def test_a_doubled_sample_figure_fails(tmp_path):
    write_samples(tmp_path, {1: 1.0, 2: 2.0})
    log = tmp_path / "spec" / "cm" / "tt_sample_1" / "run.log"
    log.write_text(log.read_text() + "err_signed_pct = 1.0\n")
    with pytest.raises(RecordError, match="prints err_signed_pct 2 times"):
        attempt.sample_errors(tmp_path, 2)


def test_a_short_run_fails(tmp_path):
    write_samples(tmp_path, {1: 1.0, 2: 2.0})
    with pytest.raises(RecordError, match="2 samples with a value, not 3"):
        attempt.sample_errors(tmp_path, 3)


# options

@pytest.mark.parametrize("argv", [[], ["sweeps/attempts/x.patch", "--adopted"]])
def test_a_patch_or_the_adopted_design_must_be_chosen(argv):
    with pytest.raises(SystemExit) as stopped:
        attempt.main(argv)
    assert stopped.value.code == 2
