"""Known-answer tests of the sweep record readers"""

import json

import pytest

from sweeps import records
from sweeps.records import RecordError

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
COMMIT = "0123456789abcdef0123456789abcdef01234567"


def test_parse_rows_reads_met_missed_and_unmeasured_rows():
    rows = records.read_rows(CASES / "sweeps_crossing_ss.log")
    assert rows["gain"].status == "missed on the schematic"
    assert rows["gain"].value == pytest.approx(3.9)
    assert rows["gain"].limit == "at least 4, at most 6.5"
    assert rows["test_bus"].count == 3 and rows["test_bus"].outside == 1
    assert rows["test_bus"].value == pytest.approx(5.5)
    assert rows["startup"].unit == "us" and rows["startup"].where == "slow_bcs_passives"

    fault = records.read_rows(CASES / "sweeps_crossing_sf.log")["startup"]
    assert not fault.measured and fault.status == "not measured"
    assert fault.fault.startswith("the post of bench startup exited with 1: ERROR: cm1 is outside")
    assert "see build" not in fault.fault


def test_a_record_with_stray_bytes_fails_and_a_log_with_them_is_read(tmp_path):
    record = tmp_path / "crossing.log"
    record.write_bytes(b"row gain, met on the schematic: 5.4 dB (at least 4) at tt\n\xff\n")
    with pytest.raises(RecordError, match="cannot read .*crossing.log"):
        records.read_rows(record)
    log = tmp_path / "run.log"
    log.write_bytes(b"\xff stray\ngain_db = 5.4\n")
    assert records.printed(log, "gain_db") == [pytest.approx(5.4)]
    with pytest.raises(RecordError, match="cannot read"):
        records.read_log(tmp_path / "absent.log")


def test_parse_rows_keeps_a_negative_value_and_a_compound_unit():
    text = ("row cm_outer_loop, met on the schematic: -6.85742 dB (at most -3) at tt; 4 values from -8.6682 to -6.8574\n"
            "row noise, met on the schematic: 67.5 nV/rtHz (at most 100) at tt\n")
    rows = records.parse_rows(text, "case")
    assert rows["cm_outer_loop"].value == pytest.approx(-6.85742)
    assert rows["noise"].unit == "nV/rtHz"


@pytest.mark.parametrize("text", [
    "row gain, met on the schematic: 5.4 dB at tt\n",
    "row gain, met on the schematic: fast dB (at least 4) at tt\n",
    "row gain, met on the schematic: 5.4 dB (at best 4) at tt\n",
    "row gain, met on the schematic: 5.4 dB (at least 4) at tt\nrow gain, met on the schematic: 5.4 dB (at least 4) at tt\n",
])
def test_parse_rows_refuses_a_garbled_line(text):
    with pytest.raises(RecordError):
        records.parse_rows(text, "case")


def test_printed_takes_echo_lines_only(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vos_mv_x = 9\nvos_mv              =  4.0e-01 at=  1.8e-05\nvos_mv = -2.5\n")
    assert records.printed(log, "vos_mv") == [-2.5]
    log.write_text("vos_mv = nan\n")
    with pytest.raises(RecordError):
        records.printed(log, "vos_mv")
    with pytest.raises(RecordError):
        records.printed(tmp_path / "absent.log", "vos_mv")


def test_limit_text_reads_like_signoff():
    assert records.limit_text({"min": 4.0, "max": 6.5}) == "at least 4, at most 6.5"
    assert records.limit_text({"max": -3}) == "at most -3"
    assert records.limit_bounds("at least 4, at most 6.5") == (4.0, 6.5)
    assert records.limit_bounds("at most -3") == (None, -3.0)


def write_run(folder, **changes):
    record = {"record": "crossings", "commit": COMMIT, "changed": [],
              "runs": [{"name": "tt", "command": "signoff sim x.toml cm", "samples": 0, "exit": 1, "seconds": 3.0,
                        "log": "tt.log", "out": "tt"}]}
    record.update(changes)
    (folder / "run.json").write_text(json.dumps(record))


def test_read_run_accepts_a_whole_record(tmp_path):
    write_run(tmp_path)
    assert records.read_run(tmp_path)["runs"][0]["exit"] == 1


@pytest.mark.parametrize("changes", [
    {"commit": "HEAD"},
    {"runs": []},
    {"runs": [{"name": "tt", "command": "signoff sim x.toml cm", "samples": 0, "exit": 2, "seconds": 3.0,
               "log": "tt.log", "out": "tt"}]},
    {"runs": [{"name": "tt", "exit": 0}]},
])
def test_read_run_refuses_a_broken_record(tmp_path, changes):
    write_run(tmp_path, **changes)
    with pytest.raises(RecordError):
        records.read_run(tmp_path)


def test_read_run_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(RecordError):
        records.read_run(tmp_path)
    (tmp_path / "run.json").write_text("{not json")
    with pytest.raises(RecordError):
        records.read_run(tmp_path)


def test_rst_table_pads_columns():
    assert records.rst_table(["A", "Long"], [["xyz", ""]]) == "===  ====\nA    Long\n===  ====\nxyz  -\n===  ====\n"
    with pytest.raises(RecordError):
        records.rst_table(["A", "B"], [["only one"]])


def test_load_config_follows_includes():
    corners, rows = records.load_config(CASES / "sweeps_crossings.toml", ROOT)
    assert [corner["name"] for corner in corners] == ["sf_low_hot", "slow_bcs_passives"]
    assert rows["cm_error"]["max"] == 4 and rows["gain"]["min"] == 4.0


def test_load_config_refuses_a_missing_include_or_a_twice_defined_row(tmp_path):
    (tmp_path / "missing.toml").write_text('include = "tests/cases/no_such_file.toml"\n')
    with pytest.raises(RecordError):
        records.load_config(tmp_path / "missing.toml", ROOT)
    (tmp_path / "twice.toml").write_text('include = "tests/cases/sweeps_rows.toml"\n'
                                         '[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 1\n')
    with pytest.raises(RecordError):
        records.load_config(tmp_path / "twice.toml", ROOT)


def test_netlist_words_need_signoffs_last_line(tmp_path):
    assert records.netlist_words(CASES / "sweeps_crossing_sf.log").startswith("Schematic of bb_ota")
    log = tmp_path / "cut.log"
    log.write_text("row gain, met on the schematic: 5.4 dB (at least 4) at tt\n")
    with pytest.raises(RecordError):
        records.netlist_words(log)


def test_processes_takes_the_largest_core_count():
    record = {"runs": [{"name": "a", "command": "signoff sim x.toml ac -j 2 --out build/a"},
                       {"name": "b", "command": "signoff sim x.toml cm --samples 300 -j 5"}]}
    assert records.processes(record) == 5


def test_processes_refuses_a_command_without_a_core_count():
    record = {"runs": [{"name": "a", "command": "signoff sim x.toml ac --out build/a"}]}
    with pytest.raises(RecordError, match="gives no -j"):
        records.processes(record)
