"""Tests of the long-record runner"""

import sys

import pytest

from sweeps import run
from sweeps.run import RecordError

from conftest import ROOT


def test_mismatch_runs_300_samples_of_offset_on_the_schematic_and_cm_on_two_cores():
    planned = run.planned_runs("mismatch")
    assert [entry["name"] for entry in planned] == ["offset", "cm"]
    assert planned[0]["command"] == ["signoff", "sim", "signoff/baseband.toml", "offset", "--samples", "300",
                                     "--schematic", "-j", "2", "--out", "build/mismatch/offset"]
    assert planned[1]["command"] == ["signoff", "sim", "signoff/baseband.toml", "cm", "--samples", "300",
                                     "-j", "2", "--out", "build/mismatch/cm"]
    assert all(entry["samples"] == 300 for entry in planned)


def test_the_core_count_reaches_every_command_and_zero_fails():
    planned = run.planned_runs("crossings", cores=6)
    assert all(entry["command"][entry["command"].index("-j") + 1] == "6" for entry in planned)
    with pytest.raises(RecordError):
        run.planned_runs("mismatch", cores=0)


def test_crossings_run_every_corner_of_the_configuration_in_turn():
    planned = run.planned_runs("crossings")
    names = [entry["name"] for entry in planned]
    assert len(names) == 12 and len(set(names)) == 12
    assert {"slow_high_supply", "fast_low_supply", "slow_bcs_passives", "fast_wcs_passives"} <= set(names)
    assert {f"{process}_{supply}_{heat}" for process in ("sf", "fs") for supply in ("low", "high")
            for heat in ("cold", "hot")} <= set(names)
    first = planned[0]["command"]
    assert first[:8] == ["signoff", "sim", "sweeps/crossings.toml", "cm", "tbus", "startup", "ac", "stab"]
    assert first[first.index("-j") + 1] == "2"


def test_a_configuration_without_corners_or_with_one_twice_fails(tmp_path):
    (tmp_path / "none.toml").write_text('include = "signoff/baseband.toml"\n')
    with pytest.raises(RecordError):
        run.crossing_corners(tmp_path / "none.toml")
    (tmp_path / "twice.toml").write_text('[[corner]]\nname = "a"\n[[corner]]\nname = "a"\n')
    with pytest.raises(RecordError):
        run.crossing_corners(tmp_path / "twice.toml")
    with pytest.raises(RecordError):
        run.crossing_corners(tmp_path / "absent.toml")
    with pytest.raises(RecordError):
        run.planned_runs("weekly")


def test_simulate_keeps_the_output_and_the_exit_code(tmp_path):
    log = tmp_path / "one.log"
    code = run.simulate([sys.executable, "-c", "print('row gain, missed'); raise SystemExit(1)"], log, root=ROOT)
    assert code == 1
    assert log.read_text() == "row gain, missed\n"
    with pytest.raises(RecordError):
        run.simulate([str(tmp_path / "no_such_program")], log, root=ROOT)
