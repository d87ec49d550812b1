"""Known-answer tests of the datasheet curve reader and power table."""

import json
import os

import numpy as np
import pytest

from sweeps import curves
from sweeps.curves import CurveError, cm_window, read_columns


def write_table(path, frequency, *vectors):
    rows = np.column_stack([column for vector in vectors for column in (frequency, vector)])
    np.savetxt(path, rows)
    return path


def test_columns_come_back_beside_their_scale(tmp_path):
    frequency = np.logspace(3, 7, 41)
    gain = 6.0 - 10 * np.log10(1 + (frequency / 1e6) ** 2)
    phase = -np.degrees(np.arctan(frequency / 1e6))
    scale, (first, second) = read_columns(write_table(tmp_path / "response.txt", frequency, gain, phase), 2)
    print(f"read {len(scale)} rows")
    assert np.allclose(scale, frequency)
    assert first[0] == pytest.approx(6.0, abs=1e-4) and second[-1] == pytest.approx(-84.29, abs=0.01)


def test_garbled_or_missing_tables_fail(tmp_path):
    frequency = np.logspace(3, 7, 41)
    with pytest.raises(CurveError, match="cannot read"):
        read_columns(tmp_path / "missing.txt", 1)
    with pytest.raises(CurveError, match="columns"):
        read_columns(write_table(tmp_path / "one.txt", frequency, frequency), 2)
    with pytest.raises(CurveError, match="rising"):
        read_columns(write_table(tmp_path / "falling.txt", frequency[::-1], frequency), 1)
    values = frequency.copy()
    values[3] = np.nan
    with pytest.raises(CurveError, match="finite"):
        read_columns(write_table(tmp_path / "nan.txt", frequency, values), 1)
    (tmp_path / "text.txt").write_text("1 2\nthree four\n")
    with pytest.raises(CurveError, match="cannot read"):
        read_columns(tmp_path / "text.txt", 1)


def test_cm_window_interpolates_both_edges():
    shift = np.arange(-150.0, 151.0, 25.0)
    error = 0.04 * shift + 0.5
    low, high = cm_window(shift, error)
    print(f"window {low:.1f} to {high:.1f} mV")
    assert low == pytest.approx(-112.5) and high == pytest.approx(87.5)

    # the same window with the error's sign turned over
    assert cm_window(shift, -error) == pytest.approx((-112.5, 87.5))

    # a window wider than the steps ends at the last step
    assert cm_window(shift, 0.001 * shift) == pytest.approx((-150.0, 150.0))


def test_cm_window_rejects_bad_steps():
    shift = np.arange(-150.0, 151.0, 25.0)
    with pytest.raises(CurveError, match="half supply"):
        cm_window(shift, np.full(len(shift), 5.0))
    with pytest.raises(CurveError, match="rise through zero"):
        cm_window(shift[::-1], np.zeros(len(shift)))
    with pytest.raises(CurveError, match="rise through zero"):
        cm_window(shift[7:], np.zeros(len(shift) - 7))


# supply power table

COMMIT = "0123456789abcdef0123456789abcdef01234567"
NETLISTS = "Not a sign-off. Schematic of bb_vref, bb_testdec, bb_testbus; runs in build/curves/power/{run}/spec\n"
DECK = """\
* run at {corner}
.lib /pdk/models/cornerMOSlv.lib mos_{process}
.lib /pdk/models/cornerRES.lib res_{passives}
.lib /pdk/models/cornerCAP.lib cap_{passives}
.option seed=1
.temp {temperature}
.param vdd={supply}
.control
echo "p_uw = $&p_uw"
.endc
.param vdd={supply}
"""

# run, signoff's folder, process, supply, temperature, passives and the power that the run prints
POWER_RUNS = (
    ("corners", "tt", "tt", 0.8, 27, "typ", "188.039"),
    ("corners", "slow", "ss", 0.72, 0, "wcs", "61.5"),
    ("corners", "fast", "ff", 0.88, 85, "bcs", "912.25"),
    ("supplies", "tt_vdd_0.72", "tt", 0.72, 27, "typ", "97.2741"),
    ("supplies", "tt_vdd_0.88", "tt", 0.88, 27, "typ", "790.23"),
)
POWER_TABLE = """\
| Condition | Process | Supply (V) | Temperature (C) | Passives | Power (uW) |
|---|---|---|---|---|---|
| tt | tt | 0.80 | 27 | typical | 188 |
| slow | ss | 0.72 | 0 | wcs | 61.5 |
| fast | ff | 0.88 | 85 | bcs | 912.2 |
| tt at 0.72 V | tt | 0.72 | 27 | typical | 97.27 |
| tt at 0.88 V | tt | 0.88 | 27 | typical | 790.2 |
"""
SHEET = """\
# Datasheet

## Supply power

<!-- power table: written by sweeps/curves.py -->
an old table
<!-- end of power table -->

## Mismatch
"""


def write_power_runs(folder, netlists=NETLISTS, changed=(), skip=None, logs=None):
    """The power runs as make curves leaves them; logs maps a run folder to the text of its run.log."""
    logs = logs or {}
    folder.mkdir(parents=True, exist_ok=True)
    runs = []
    for name, command in curves.power_runs(folder):
        (folder / f"{name}.log").write_text(f"power tt: p_uw=1\n{netlists.format(run=name)}")
        runs.append({"name": name, "command": " ".join(command), "samples": 0, "exit": 1, "seconds": 60.0,
                     "log": f"{name}.log", "out": name})
    for name, run, process, supply, temperature, passives, power in POWER_RUNS:
        if run == skip:
            continue
        path = folder / name / "spec" / "power" / run
        path.mkdir(parents=True)
        (path / "run.sp").write_text(DECK.format(corner=run, process=process, supply=supply, temperature=temperature,
                                                 passives=passives))
        (path / "run.log").write_text(logs.get(run, f"No. of Data Rows : 2008\np_uw = {power}\n"))
    record = {"record": "power", "commit": COMMIT, "changed": list(changed), "runs": runs}
    (folder / "run.json").write_text(json.dumps(record))


def test_power_runs_name_the_folders_that_the_table_reads(tmp_path):
    runs = dict(curves.power_runs(tmp_path, cores=2))
    print(runs)
    assert runs["corners"][:7] == ["signoff", "sim", "signoff/baseband.toml", "power", "--corner", "tt,slow,fast", "-j"]
    assert runs["supplies"][4:8] == ["--corner", "tt", "--at", "vdd=0.72,0.88"]
    assert all(command[-2:] == ["--out", str(tmp_path / name)] for name, command in runs.items())
    assert [(name, run) for _, name, run, _ in curves.power_conditions()] == [
        (name, run) for name, run, *_ in POWER_RUNS]


def test_power_reader_has_known_answers(tmp_path):
    write_power_runs(tmp_path)
    record, view, lines = curves.read_power(tmp_path)
    assert view == "extracted core"
    assert [line["power"] for line in lines] == [188.039, 61.5, 912.25, 97.2741, 790.23]
    assert lines[1] == {"condition": "slow", "process": "ss", "supply": 0.72, "temperature": 0.0, "passives": "wcs",
                        "power": 61.5}
    table = curves.power_table(record, view, lines)
    print(table)
    assert table.startswith(POWER_TABLE)
    assert table.endswith("on the extracted core by `signoff sim signoff/baseband.toml power --corner tt,slow,fast "
                          f"-j 2 --out {tmp_path}/corners` and `signoff sim signoff/baseband.toml power --corner tt "
                          f"--at vdd=0.72,0.88 -j 2 --out {tmp_path}/supplies` at commit 0123456.\n")


def test_power_table_names_the_schematic_and_uncommitted_changes(tmp_path):
    write_power_runs(tmp_path, netlists=NETLISTS.replace("Schematic of ", "Schematic of bb_ota, "),
                     changed=["cells/bb_stage1.spice", "sizing/procedure.py"])
    table = curves.power_table(*curves.read_power(tmp_path))
    assert "Simulated on the schematic by" in table
    assert table.endswith("at commit 0123456, with uncommitted changes in cells/bb_stage1.spice, "
                          "sizing/procedure.py.\n")


def test_power_table_goes_between_the_markers(tmp_path):
    write_power_runs(tmp_path / "power")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(SHEET)
    assert curves.main(["power-table", str(tmp_path / "power"), str(sheet)]) == 0
    text = sheet.read_text()
    assert "an old table" not in text
    assert text.startswith("# Datasheet\n\n## Supply power\n\n<!-- power table: written by sweeps/curves.py -->\n"
                           + POWER_TABLE)
    assert text.endswith(".\n<!-- end of power table -->\n\n## Mismatch\n")

    # a second pass leaves the page as it is
    assert curves.main(["power-table", str(tmp_path / "power"), str(sheet)]) == 0
    assert sheet.read_text() == text


@pytest.mark.parametrize("damage, message", [
    ({"skip": "tt_vdd_0.88"}, "no power run at tt at 0.88 V"),
    ({"logs": {"slow": "No. of Data Rows : 2008\n"}}, "prints p_uw 0 times"),
    ({"logs": {"fast": "p_uw = 912.25\np_uw = 912.25\n"}}, "prints p_uw 2 times"),
    ({"logs": {"tt": "p_uw = 1.8.8\n"}}, "is not a number"),
    ({"logs": {"tt_vdd_0.72": "p_uw = nan\n"}}, "is not finite"),
    ({"netlists": "Not a sign-off.\n"}, "does not end with signoff's line"),
    ({"netlists": "Not a sign-off. Extracted everywhere; runs in build/x/spec\n"}, "cannot tell the view"),
])
def test_missing_or_garbled_power_runs_fail(tmp_path, capsys, damage, message):
    write_power_runs(tmp_path / "power", **damage)
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(SHEET)
    with pytest.raises(CurveError, match=message):
        curves.read_power(tmp_path / "power")
    assert curves.main(["power-table", str(tmp_path / "power"), str(sheet)]) == 1
    assert message in capsys.readouterr().err
    assert sheet.read_text() == SHEET


def test_a_deck_at_another_supply_or_without_a_corner_fails(tmp_path):
    write_power_runs(tmp_path)
    deck = tmp_path / "supplies" / "spec" / "power" / "tt_vdd_0.72" / "run.sp"
    text = deck.read_text()
    deck.write_text(text.replace("vdd=0.72", "vdd=0.8"))
    with pytest.raises(CurveError, match="runs at 0.8 V, not at 0.72 V"):
        curves.read_power(tmp_path)
    deck.write_text(text.replace(".endc\n.param vdd=0.72", ".endc\n.param vdd=0.8"))
    with pytest.raises(CurveError, match="gives the supply as 0.72 and 0.8"):
        curves.read_power(tmp_path)
    deck.write_text(text.replace(".temp 27\n", ""))
    with pytest.raises(CurveError, match="gives no temperature"):
        curves.read_power(tmp_path)


def test_missing_power_record_fails(tmp_path):
    with pytest.raises(CurveError, match="run make curves first"):
        curves.read_power(tmp_path)
    write_power_runs(tmp_path)
    record = json.loads((tmp_path / "run.json").read_text())
    record["runs"] = record["runs"][:1]
    (tmp_path / "run.json").write_text(json.dumps(record))
    with pytest.raises(CurveError, match="has no supplies run"):
        curves.read_power(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("# Datasheet\n", "marker <!-- power table: written by sweeps/curves.py --> 0 times"),
    (SHEET.replace("<!-- end of power table -->\n", ""), "marker <!-- end of power table --> 0 times"),
    (SHEET + "<!-- end of power table -->\n", "marker <!-- end of power table --> 2 times"),
    ("<!-- end of power table -->\n<!-- power table: written by sweeps/curves.py -->\n", "before"),
])
def test_missing_or_misplaced_markers_fail(tmp_path, capsys, text, message):
    write_power_runs(tmp_path / "power")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(text)
    assert curves.main(["power-table", str(tmp_path / "power"), str(sheet)]) == 1
    assert message in capsys.readouterr().err
    assert sheet.read_text() == text
    assert curves.main(["power-table", str(tmp_path / "power"), str(tmp_path / "missing.md")]) == 1
    assert "cannot read" in capsys.readouterr().err


FAKE_SIGNOFF = """\
#!/bin/sh
# stands in for signoff sim: writes each run that the command names, and exits with FAKE_EXIT
out=""; runs=""
while [ $# -gt 0 ]; do
  case "$1" in
    --out) out="$2"; shift ;;
    --corner) runs="$2" ;;
    --at) runs="tt_vdd_0.72 tt_vdd_0.88" ;;
  esac
  shift
done
for run in $(echo "$runs" | tr ',' ' '); do
  mkdir -p "$out/spec/power/$run"
  printf '.lib m/cornerMOSlv.lib mos_tt\\n.lib m/cornerRES.lib res_typ\\n.lib m/cornerCAP.lib cap_typ\\n' > "$out/spec/power/$run/run.sp"
  vdd=0.8; case "$run" in tt_vdd_*) vdd="${run#tt_vdd_}" ;; esac
  printf '.temp 27\\n.param vdd=%s\\n' "$vdd" >> "$out/spec/power/$run/run.sp"
  echo "p_uw = 100" > "$out/spec/power/$run/run.log"
  echo "power $run: p_uw=100"
done
echo "Not a sign-off. Schematic of bb_vref, bb_testdec, bb_testbus; runs in $out/spec"
exit "${FAKE_EXIT:-1}"
"""


@pytest.mark.parametrize("code, result", [(0, 0), (1, 0), (2, 1)])
def test_power_runs_keep_their_logs_and_record(tmp_path, monkeypatch, code, result):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "signoff").write_text(FAKE_SIGNOFF)
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_EXIT", str(code))
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(SHEET)
    folder = tmp_path / "power"
    (folder / "stale").mkdir(parents=True)
    assert curves.main(["power", str(folder), str(sheet), "--cores", "1"]) == result
    assert not (folder / "stale").exists()
    record = json.loads((folder / "run.json").read_text())
    assert [run["exit"] for run in record["runs"]] == [code] * (1 if code == 2 else 2)
    assert " -j 1 " in record["runs"][0]["command"]
    assert "power tt: p_uw=100" in (folder / "corners.log").read_text()
    if result == 0:
        assert sheet.read_text().count("| 100 |") == 5
    else:
        assert sheet.read_text() == SHEET


def test_power_view_of_every_block_drawn(tmp_path):
    assert curves.power_view("Configured netlists", tmp_path / "log") == "extracted blocks"
    assert curves.power_view("Schematic of bb_vref, bb_testdec", tmp_path / "log") == "extracted core"
    with pytest.raises(curves.CurveError):
        curves.power_view("Something else", tmp_path / "log")
