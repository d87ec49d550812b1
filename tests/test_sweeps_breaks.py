"""Known-answer tests of the CM-loop break comparison"""

import re
import shutil

import pytest

from sweeps import breaks
from sweeps.records import RecordError

from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def strap_ohms(text, name):
    return float(re.search(rf"^{name} \S+ \S+ (\S+)", text, re.MULTILINE)[1])


def post_run(tmp_path, case, corner):
    folder = tmp_path / corner
    (folder / "spec" / "stab" / corner).mkdir(parents=True)
    shutil.copy(CASES / case, folder / "spec" / "stab" / corner / "post.log")
    return folder


def test_the_patch_moves_each_strap_into_its_stage_with_the_same_value(tmp_path):
    tree = tmp_path / "tree"
    breaks.copy_tree(ROOT, tree)
    breaks.apply_patch(tree, ROOT / breaks.PATCH)
    channel = (ROOT / "benches" / "bb_channel_wires.spice").read_text()
    assert strap_ohms((tree / "cells" / "bb_stage1.spice").read_text(), "Rwire_feed") == strap_ohms(channel, "Rstrap_1")
    assert strap_ohms((tree / "cells" / "bb_stage2.spice").read_text(), "Rwire_feed") == strap_ohms(channel, "Rstrap_2")
    assert "Rstrap_" not in (tree / "benches" / "bb_channel_wires.spice").read_text()
    assert ".subckt bb_ota ip im op om cm1 cm2 vref vdd vss" in (tree / "cells" / "bb_ota.spice").read_text()
    bench = (tree / "benches" / "stab.sp").read_text()
    assert "Vinj_f1 xdut.xcore.xstage1.g6 xdut.xcore.xstage1.feed" in bench
    assert "Vinj_f2 xdut.xcore.xstage2.g6 xdut.xcore.xstage2.feed" in bench
    assert not any(f"xdut.{node}" in bench for node in ("feed1", "g6_1", "feed2", "g6_2"))

    # only the stage break differs from the project's testbench
    project = (ROOT / "benches" / "stab.sp").read_text().splitlines()
    changed = [line for line, old in zip(bench.splitlines(), project, strict=True) if line != old]
    assert len(changed) == 7
    assert all("xdut.xcore.xstage" in line or line.startswith("* injection") for line in changed)

    # the project itself is left as it was
    assert "Rstrap_1 feed1 g6_1" in channel


def test_a_patch_that_does_not_apply_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "bb_stage1.spice").write_text("* bb_stage1 input stage\n")
    with pytest.raises(RecordError):
        breaks.apply_patch(tmp_path, ROOT / breaks.PATCH)


def test_every_case_is_read_and_the_worst_is_the_least_margin_or_the_highest_peak(tmp_path):
    cases = breaks.per_case(post_run(tmp_path, "breaks_post_tt.log", "tt"), "tt")
    assert cases["pm_cm_stage1"] == {"00": 57.8662, "01": 57.8662, "10": 59.0268, "11": 59.5677, "10_1p": 56.881,
                                     "11_1p": 59.5741}
    assert breaks.worst(cases["pm_cm_stage2"], False) == ("11_1p", 64.4341)
    assert breaks.worst(cases["pm_differential"], False) == ("10", 79.6548)
    assert breaks.worst(cases["cm_outer_loop"], True) == ("10_1p", -14.9267)
    statuses = breaks.check_verdict(CASES / "breaks_signoff_tt.log", cases)
    assert set(statuses.values()) == {"met on the schematic"}


def test_a_loop_without_a_reading_leaves_its_case_without_a_value(tmp_path):
    cases = breaks.per_case(post_run(tmp_path, "breaks_post_fast.log", "fast"), "fast")
    assert cases["pm_cm_stage2"]["00"] is None and cases["pm_cm_stage2"]["11_1p"] is None
    assert cases["pm_cm_stage2"]["01"] == 67.5467
    assert breaks.worst(cases["pm_cm_stage2"], False) == ("00, 11_1p", None)
    assert breaks.worst(cases["pm_cm_stage1"], False) == ("10_1p", 58.912)
    statuses = breaks.check_verdict(CASES / "breaks_signoff_fast.log", cases)
    assert set(statuses.values()) == {"not measured"}


def test_a_verdict_that_disagrees_with_the_post_log_fails(tmp_path):
    cases = breaks.per_case(post_run(tmp_path, "breaks_post_tt.log", "tt"), "tt")
    cases["pm_differential"]["01"] = 57.0
    with pytest.raises(RecordError):
        breaks.check_verdict(CASES / "breaks_signoff_tt.log", cases)
    complete = breaks.per_case(post_run(tmp_path / "again", "breaks_post_tt.log", "tt"), "tt")
    with pytest.raises(RecordError):
        breaks.check_verdict(CASES / "breaks_signoff_fast.log", complete)


@pytest.mark.parametrize("case", breaks.CASES)
def test_a_post_log_without_every_case_fails(tmp_path, case):
    folder = post_run(tmp_path, "breaks_post_tt.log", "tt")
    log = folder / "spec" / "stab" / "tt" / "post.log"
    blocks = re.split(r"(?m)^(?=note: read )", log.read_text())
    log.write_text("".join(block for block in blocks if not block.startswith(f"note: read /run/stab_{case}.txt:")))
    with pytest.raises(RecordError, match="reads 5 files, not one for each of the cases"):
        breaks.per_case(folder, "tt")


@pytest.mark.parametrize("name", ["stab_12.txt", "stab_10_2p.txt", "stab_1p.txt", "stab.txt", "stab_11_1p.csv",
                                  "loop_11_1p.txt"])
def test_a_post_log_with_an_unexpected_case_fails(tmp_path, name):
    folder = post_run(tmp_path, "breaks_post_tt.log", "tt")
    log = folder / "spec" / "stab" / "tt" / "post.log"
    log.write_text(log.read_text().replace("/run/stab_11_1p.txt:", f"/run/{name}:"))
    with pytest.raises(RecordError, match=f"reads {name}, which is no case of the stab testbench"):
        breaks.per_case(folder, "tt")


def test_a_post_log_that_reads_a_case_twice_fails(tmp_path):
    folder = post_run(tmp_path, "breaks_post_tt.log", "tt")
    log = folder / "spec" / "stab" / "tt" / "post.log"
    log.write_text(log.read_text().replace("/run/stab_11_1p.txt:", "/run/stab_10_1p.txt:"))
    with pytest.raises(RecordError, match="reads the file of case 10_1p twice"):
        breaks.per_case(folder, "tt")


def test_the_table_gives_each_difference_and_names_the_missing_cases(tmp_path):
    tt = breaks.per_case(post_run(tmp_path, "breaks_post_tt.log", "tt"), "tt")
    fast = breaks.per_case(post_run(tmp_path, "breaks_post_fast.log", "fast"), "fast")
    moved = {row: {case: value + 0.25 for case, value in values.items()} for row, values in tt.items()}
    text, gap, missing = breaks.table({"strap": {"tt": tt, "fast": fast}, "inside": {"tt": moved, "fast": fast}})
    assert gap == pytest.approx(0.25)
    assert missing == ["pm_cm_stage2 at fast"]
    lines = text.splitlines()
    assert ["tt", "pm_cm_stage1", "10_1p", "56.88", "57.13", "+0.250"] in [line.split() for line in lines]
    assert any(line.startswith("fast") and "pm_cm_stage2" in line and "no value in 00, 11_1p" in line for line in lines)


def test_the_written_results_are_compared_byte_for_byte(tmp_path):
    for name in breaks.BREAKS:
        folder = tmp_path / name / "tt" / "spec" / "stab" / "tt"
        folder.mkdir(parents=True)
        for case in breaks.CASES:
            (folder / f"stab_{case}.txt").write_text(f"10 {case}\n")
    assert breaks.same_files(tmp_path, ["tt"]) == (6, 6)
    (tmp_path / "inside" / "tt" / "spec" / "stab" / "tt" / "stab_10_1p.txt").write_text("10 10_1p.0\n")
    assert breaks.same_files(tmp_path, ["tt"]) == (5, 6)
    (tmp_path / "strap" / "tt" / "spec" / "stab" / "tt" / "stab_11_1p.txt").unlink()
    with pytest.raises(RecordError):
        breaks.same_files(tmp_path, ["tt"])
    with pytest.raises(RecordError):
        breaks.same_files(tmp_path, ["tt", "slow"])
