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
    assert "xdut.feed1" not in bench and "xdut.g6_2" not in bench

    # the project itself is left as it was
    assert "Rstrap_1 feed1 g6_1" in channel


def test_a_patch_that_does_not_apply_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "bb_stage1.spice").write_text("* bb_stage1 input stage\n")
    with pytest.raises(RecordError):
        breaks.apply_patch(tmp_path, ROOT / breaks.PATCH)


def test_every_code_is_read_and_the_worst_is_the_least_margin_or_the_highest_peak(tmp_path):
    codes = breaks.per_code(post_run(tmp_path, "breaks_post_tt.log", "tt"), "tt")
    assert codes["pm_cm_stage1"] == {"00": 59.4666, "01": 59.6962, "10": 65.6847, "11": 60.0487}
    assert breaks.worst(codes["pm_cm_stage2"], False) == ("01", 60.7306)
    assert breaks.worst(codes["cm_outer_loop"], True) == ("10", -6.82185)
    statuses = breaks.check_verdict(CASES / "breaks_signoff_tt.log", codes)
    assert set(statuses.values()) == {"met on the schematic"}


def test_a_loop_without_a_crossing_leaves_its_code_without_a_value(tmp_path):
    codes = breaks.per_code(post_run(tmp_path, "breaks_post_fast.log", "fast"), "fast")
    assert codes["pm_cm_stage2"]["00"] is None
    assert codes["pm_cm_stage2"]["01"] == 67.5467
    assert breaks.worst(codes["pm_cm_stage2"], False) == ("00", None)
    assert breaks.worst(codes["pm_cm_stage1"], False) == ("10", 60.8012)
    statuses = breaks.check_verdict(CASES / "breaks_signoff_fast.log", codes)
    assert set(statuses.values()) == {"not measured"}


def test_a_verdict_that_disagrees_with_the_post_log_fails(tmp_path):
    codes = breaks.per_code(post_run(tmp_path, "breaks_post_tt.log", "tt"), "tt")
    codes["pm_differential"]["01"] = 57.0
    with pytest.raises(RecordError):
        breaks.check_verdict(CASES / "breaks_signoff_tt.log", codes)
    complete = breaks.per_code(post_run(tmp_path / "again", "breaks_post_tt.log", "tt"), "tt")
    with pytest.raises(RecordError):
        breaks.check_verdict(CASES / "breaks_signoff_fast.log", complete)


def test_a_post_log_without_every_code_fails(tmp_path):
    folder = post_run(tmp_path, "breaks_post_tt.log", "tt")
    log = folder / "spec" / "stab" / "tt" / "post.log"
    log.write_text(log.read_text().split("note: read /run/stab_11.txt")[0])
    with pytest.raises(RecordError):
        breaks.per_code(folder, "tt")


def test_the_table_gives_each_difference_and_names_the_missing_codes(tmp_path):
    tt = breaks.per_code(post_run(tmp_path, "breaks_post_tt.log", "tt"), "tt")
    fast = breaks.per_code(post_run(tmp_path, "breaks_post_fast.log", "fast"), "fast")
    moved = {row: {code: value + 0.25 for code, value in values.items()} for row, values in tt.items()}
    text, gap, missing = breaks.table({"strap": {"tt": tt, "fast": fast}, "inside": {"tt": moved, "fast": fast}})
    assert gap == pytest.approx(0.25)
    assert missing == ["pm_cm_stage2 at fast"]
    lines = text.splitlines()
    assert ["tt", "pm_cm_stage1", "00", "59.47", "59.72", "+0.250"] in [line.split() for line in lines]
    assert any(line.startswith("fast") and "pm_cm_stage2" in line and "no value in 00" in line for line in lines)


def test_the_written_results_are_compared_byte_for_byte(tmp_path):
    for name in breaks.BREAKS:
        folder = tmp_path / name / "tt" / "spec" / "stab" / "tt"
        folder.mkdir(parents=True)
        for code in breaks.CODES:
            (folder / f"stab_{code}.txt").write_text(f"1e3 {code}\n")
    assert breaks.same_files(tmp_path, ["tt"]) == (4, 4)
    (tmp_path / "inside" / "tt" / "spec" / "stab" / "tt" / "stab_10.txt").write_text("1e3 10.0\n")
    assert breaks.same_files(tmp_path, ["tt"]) == (3, 4)
    with pytest.raises(RecordError):
        breaks.same_files(tmp_path, ["tt", "slow"])
