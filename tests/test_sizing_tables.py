"""Known-answer tests of the sizing tables."""

import math
from pathlib import Path

import numpy as np
import pytest

from sizing import SizingError
from sizing.characterize import corner_header, mismatch_header
from sizing.spice import failures, read_columns
from sizing.stages import corner_from_tables
from sizing.tables import read_table, write_table

CASES = Path(__file__).parent / "cases"
HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear
.temp 27
.param vdd=0.8
"""


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its 1e-12 absolute floor, which would pass any femtofarad."""
    return pytest.approx(expected, rel=rel, abs=abs)


def test_synthetic_unit_table_reads_with_its_units():
    table = read_table(CASES / "sizing_unit_synthetic.txt", "inverter_unit")
    passives = read_table(CASES / "sizing_passives_synthetic.txt", "passives")
    corner = corner_from_tables("synthetic", table, passives, 27, 0.4)
    print(f"unit G {corner.unit.g:.3g} S, Go {corner.unit.go:.3g} S, A {corner.gain:.3g}")
    assert corner.unit.g == approx(20e-6)
    assert corner.unit.go == approx(1e-6)
    assert corner.gain == approx(20.0)
    assert corner.cells[4].g == approx(80e-6)
    assert corner.cells[16].cin == approx(32e-15)
    assert corner.noise_100k == approx(100e-9)
    assert corner.r_f == approx(100e3)
    assert corner.c_f == approx(1.59e-12)
    assert corner.vdd == approx(0.8)
    assert corner.r_vref == approx(40e3)
    assert corner.c_vref == approx(30e-15)
    assert corner.bus_vref == approx(12e-15)
    assert corner.gate_r == approx({"vref": 300e3, "cm1": 200e3, "cm2": 150e3})
    assert corner.gate_c == approx({"vref": 15e-15, "cm1": 40e-15, "cm2": 30e-15})

    # 1.5 fF/um2 and 0.04 fF/um: a 62 um square holds 5766 fF of area and 9.92 fF of edge
    assert corner.cmim(62e-6, 62e-6) == approx(5775.92e-15)
    assert corner.cmim(40e-6, 10e-6) == approx(604e-15)


def test_written_table_reads_back(tmp_path):
    columns = {"r_in": 50.2, "r_f": 100.4, "c_f": 1.6, "vref_current": 4.9, "bus_cm1": 19.1, "bus_cm2": 18.7,
               "r_vref": 40.2, "c_vref": 27.5, "bus_vref": 11.0, "cmim_area": 1.5, "cmim_edge": 0.04,
               "gate_r_vref": 330.0, "gate_r_cm1": 190.0, "gate_r_cm2": 191.0, "gate_c_vref": 14.0,
               "gate_c_cm1": 20.0, "gate_c_cm2": 21.0}
    table = write_table(tmp_path / "passives.txt", "passives", columns, {"corner": "tt"})
    assert table.meta["corner"] == "tt"
    assert table.columns["r_f"][0] == approx(100.4)
    assert table.columns["bus_cm2"][0] == approx(18.7)
    assert table.columns["r_vref"][0] == approx(40.2) and table.columns["c_vref"][0] == approx(27.5)
    assert table.columns["gate_r_cm2"][0] == approx(191.0) and table.columns["cmim_edge"][0] == approx(0.04)


@pytest.mark.parametrize("case, says", [
    ("sizing_garbled_title.txt", "line 1 must be"),
    ("sizing_garbled_units.txt", "units"),
    ("sizing_garbled_text.txt", "not a row of numbers"),
    ("sizing_garbled_count.txt", "11 values for 12 columns"),
    ("sizing_garbled_nan.txt", "nan or inf"),
    ("sizing_garbled_negative.txt", "column go must be positive"),
    ("sizing_garbled_empty.txt", "holds no rows"),
    ("sizing_garbled_missing_columns.txt", "data before the columns"),
    ("sizing_garbled_late_header.txt", "header line after the data"),
])
def test_garbled_unit_table_fails_clearly(case, says):
    with pytest.raises(SizingError, match=says):
        read_table(CASES / case, "inverter_unit")


def test_unsorted_sweep_fails():
    with pytest.raises(SizingError, match="vgs must increase"):
        read_table(CASES / "sizing_garbled_sweep.txt", "gmid_nmos")


def test_missing_table_fails(tmp_path):
    with pytest.raises(SizingError, match="table inverter_unit is missing"):
        read_table(tmp_path / "inverter_unit.txt", "inverter_unit")


def test_writer_refuses_a_wrong_column_set(tmp_path):
    with pytest.raises(SizingError, match="needs the columns"):
        write_table(tmp_path / "passives.txt", "passives", {"r_in": 50.0, "r_f": 100.0, "c_f": 1.6})


def test_wrdata_columns_read_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency  re_tv  im_tv\n 1e3 2.0 -0.5\n 1e4 1.5 -1.0\n")
    columns = read_columns(good, ["re_tv"])
    assert np.allclose(columns["re_tv"], [2.0, 1.5])
    for text, says in ((" frequency re_tv\n 1e3 x\n", "not a number"), (" frequency re_tv\n 1e3 1 2\n", "columns where the header has"),
                       (" frequency re_tv\n 1e3 nan\n", "is nan"), (" frequency\n 1e3\n", "lacks the vectors re_tv")):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(SizingError, match=says):
            read_columns(bad, ["re_tv"])
    with pytest.raises(SizingError, match="no such file"):
        read_columns(tmp_path / "absent.txt", [])


def test_log_failures_are_found():
    log = "Circuit: x\nError: unknown subckt: nokit_inv_1\nNote: fine\ndoAnalyses: Timestep too small\n"
    found = failures(log)
    assert len(found) == 2
    assert failures("Circuit: x\nNote: Simulation executed from .control section\n") == []


def test_corner_header_is_rewritten_for_slow():
    corner = {"name": "slow", "process": "ss", "vdd": 0.72, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "wcs"}
    text = corner_header(HEADER, corner)
    assert "cornerMOSlv.lib mos_ss" in text and "cornerMOShv.lib mos_ss" in text
    assert "res_wcs" in text and "cap_wcs" in text and "hbt_wcs" in text and "dio_ss" in text
    assert ".temp 0\n" in text and ".param vdd=0.72\n" in text
    assert ".option seed=1 method=gear" in text
    assert "mos_tt" not in text


@pytest.mark.parametrize("process", ["sf", "fs"])
def test_corner_header_is_rewritten_for_the_skewed_processes(process):
    # the kit has no skewed diode corner, so the diodes stay typical, as signoff's own header has them
    corner = {"name": f"{process}_072v_85c", "process": process, "vdd": 0.72, "temp": 85}
    text = corner_header(HEADER, corner)
    print(text)
    assert text.startswith(f"* {process}_072v_85c\n")
    assert f"cornerMOSlv.lib mos_{process}\n" in text and f"cornerMOShv.lib mos_{process}\n" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert "res_typ" in text and "cap_typ" in text and "hbt_typ" in text
    assert ".temp 85\n" in text and ".param vdd=0.72\n" in text
    assert "mos_tt" not in text

    # a mismatch header keeps its variant
    skewed = corner_header(mismatch_header(HEADER), corner)
    assert f"cornerMOSlv.lib mos_{process}_mismatch\n" in skewed


def test_corner_header_without_temperature_fails():
    with pytest.raises(SizingError, match="lacks temp"):
        corner_header(HEADER.replace(".temp 27\n", ""), {"name": "fast", "process": "ff", "vdd": 0.88, "temp": 85})


def test_mismatch_header_swaps_the_mos_section_once():
    text = mismatch_header(HEADER)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerMOShv.lib mos_tt\n" in text
    with pytest.raises(SizingError, match="not exactly once"):
        mismatch_header(HEADER + ".lib /kit/models/cornerMOSlv.lib mos_ss\n")


LIBRARY = """.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends
"""


def write_columns(path, columns):
    names = list(columns)
    rows = [" " + " ".join(names)]
    rows += [" " + " ".join(f"{columns[name][index]:.12e}" for name in names) for index in range(len(columns[names[0]]))]
    path.write_text("\n".join(rows) + "\n")


def test_unit_run_reduces_to_known_figures(tmp_path):
    from sizing.characterize import CAP_FREQUENCY, DRAIN_STEP, SWEEP_STEP, unit_tables
    omega = 2 * np.pi * CAP_FREQUENCY
    frequency = np.array([1.0, 10.0, CAP_FREQUENCY])
    strengths = (1, 2, 4, 8, 16)

    # a unit with G 23 uS, Go 1.3 uS, Cin 2.3 fF, Cout 1.6 fF, Miller 1 fF, scaled by strength
    trips = {"v(vdd)": [0.8]}
    inward = {"frequency": frequency}
    outward = {"frequency": frequency}
    for k in strengths:
        trips |= {f"trip{k}": [0.41], f"current{k}": [0.5e-6 * k]}
        y11 = 1j * 2 * np.pi * frequency * 2.3e-15 * k
        y21 = 23e-6 * k - 1j * 2 * np.pi * frequency * 1.0e-15 * k
        y12 = -1j * 2 * np.pi * frequency * 1.0e-15 * k
        y22 = 1.3e-6 * k + 1j * 2 * np.pi * frequency * 1.6e-15 * k
        for name, value in (("y11", y11), ("y21", y21)):
            inward |= {f"re_{name}_{k}": value.real, f"im_{name}_{k}": value.imag}
        for name, value in (("y12", y12), ("y22", y22)):
            outward |= {f"re_{name}_{k}": value.real, f"im_{name}_{k}": value.imag}
        write_columns(tmp_path / f"noise{k}.txt", {"frequency": [1e3, 1e4, 1e5, 1e6],
                                                    f"noise{k}": [1e-6 / k ** 0.5, 3e-7, 1.1e-7 / k ** 0.5, 4e-8]})
    trips |= {"vref_current": [5e-6], "vref": [0.4], "supply": [0.8]}
    inward |= {"re_rin": 1 / 50e3 + 0 * frequency, "im_rin": 0 * frequency,
               "re_rf": 1 / 100e3 + 0 * frequency, "im_rf": 0 * frequency,
               "re_cf": 0 * frequency, "im_cf": 2 * np.pi * frequency * 1.6e-12}

    # the bus gates: 19 fF on cm1 and 13 fF on cm2, with a little leakage
    inward |= {"re_bus_cm1": 1e-10 + 0 * frequency, "im_bus_cm1": 2 * np.pi * frequency * 19e-15}
    outward |= {"re_bus_cm2": 1e-10 + 0 * frequency, "im_bus_cm2": 2 * np.pi * frequency * 13e-15}

    # bb_vref: 40 kOhm with 28 fF, a pole at 142 MHz; the bus's off gate on vref holds 11 fF
    inward |= {"re_vref_y": 1 / 40e3 + 0 * frequency, "im_vref_y": 2 * np.pi * frequency * 28e-15}
    inward |= {"re_bus_vref": 1e-10 + 0 * frequency, "im_bus_vref": 2 * np.pi * frequency * 11e-15}

    # cap_cmim squares of 20 and 60 um at 1.6 fF/um2 and 0.05 fF/um
    for index, side in enumerate((20.0, 60.0)):
        capacitance = (1.6 * side ** 2 + 0.05 * 4 * side) * 1e-15
        inward |= {f"re_cmim{index}": 0 * frequency, f"im_cmim{index}": 2 * np.pi * frequency * capacitance}

    # each selected gate: its path to the held pin and its capacitance on the node
    for node, resistance, capacitance in (("vref", 330e3, 14e-15), ("cm1", 190e3, 42e-15), ("cm2", 180e3, 41e-15)):
        inward |= {f"re_gate_{node}": 1 / resistance + 0 * frequency,
                   f"im_gate_{node}": 2 * np.pi * frequency * capacitance}
    write_columns(tmp_path / "trips.txt", trips)
    write_columns(tmp_path / "twoport_in.txt", inward)
    write_columns(tmp_path / "twoport_out.txt", outward)

    # exponential devices: gm/ID = 25 per V and gds = 0.2 per V of ID
    gate = np.arange(0.0, 0.8 + SWEEP_STEP / 2, SWEEP_STEP)
    current = 1e-9 * np.exp(25 * gate)
    sweep = {"v(sweep)": gate}
    for index, step in enumerate((-DRAIN_STEP, 0.0, DRAIN_STEP)):
        sweep[f"idn{index}"] = current * (1 + 0.2 * step)
        sweep[f"idp{index}"] = 0.5 * current * (1 + 0.2 * step)
    write_columns(tmp_path / "sweep.txt", sweep)

    # the held inv_1 walks a 0.1 V grid: 23 uS and 1.3 uS about 0.41 V
    points = np.arange(0.0, 0.8 + 0.05, 0.1)
    vin, vout = (grid.ravel() for grid in np.meshgrid(points, points, indexing="ij"))
    write_columns(tmp_path / "iv.txt", {"v(ivwalk)": np.arange(len(vin), dtype=float), "iv_in": vin, "iv_out": vout,
                                        "iv_current": 23e-6 * (0.41 - vin) - 1.3e-6 * (vout - 0.41)})

    tables = unit_tables(tmp_path, "synthetic", LIBRARY)
    iv = tables["inverter_iv"].columns
    assert len(iv["vin"]) == 81 and iv["vin"][9] == approx(0.1) and iv["vout"][9] == approx(0.0)
    assert iv["current"][0] == approx(23 * 0.41 + 1.3 * 0.41)

    # a missing or short inverter walk fails
    walk = read_columns(tmp_path / "iv.txt", [])
    write_columns(tmp_path / "iv.txt", {name: values[:-1] for name, values in walk.items()})
    with pytest.raises(SizingError, match="no full grid"):
        corner_from_tables("synthetic", tables["inverter_unit"], tables["passives"], 27.0, 0.4,
                           unit_tables(tmp_path, "synthetic", LIBRARY)["inverter_iv"])
    (tmp_path / "iv.txt").unlink()
    with pytest.raises(SizingError, match="iv.txt"):
        unit_tables(tmp_path, "synthetic", LIBRARY)
    write_columns(tmp_path / "iv.txt", walk)

    unit = tables["inverter_unit"].row("strength", 4)
    assert unit["g"] == approx(92.0)
    assert unit["go"] == approx(5.2)
    assert unit["gain"] == approx(23 / 1.3)
    assert unit["cin"] == approx(9.2)
    assert unit["cout"] == approx(6.4)
    assert unit["cmiller"] == approx(4.0)
    assert unit["noise_100k"] == approx(55.0)
    passives = tables["passives"].row("r_in", 50.0)
    assert passives["r_f"] == approx(100.0) and passives["c_f"] == approx(1.6)
    assert passives["bus_cm1"] == approx(19.0) and passives["bus_cm2"] == approx(13.0)
    assert passives["r_vref"] == approx(40.0) and passives["c_vref"] == approx(28.0)
    assert passives["bus_vref"] == approx(11.0)
    assert passives["cmim_area"] == approx(1.6) and passives["cmim_edge"] == approx(0.05)
    assert passives["gate_r_vref"] == approx(330.0) and passives["gate_r_cm1"] == approx(190.0)
    assert passives["gate_r_cm2"] == approx(180.0)
    assert passives["gate_c_vref"] == approx(14.0) and passives["gate_c_cm1"] == approx(42.0)
    assert passives["gate_c_cm2"] == approx(41.0)

    # a unit run without the bus, the vref probe or the selected gates fails
    for file_name, word, says in (("twoport_out.txt", "bus", "twoport_out.txt lacks the vectors re_bus_cm2, im_bus_cm2"),
                                  ("twoport_in.txt", "vref_y", "twoport_in.txt lacks the vectors re_vref_y, im_vref_y"),
                                  ("twoport_in.txt", "gate_cm1", "lacks the vectors re_gate_cm1, im_gate_cm1"),
                                  ("twoport_in.txt", "cmim1", "lacks the vectors re_cmim1, im_cmim1")):
        columns = read_columns(tmp_path / file_name, [])
        write_columns(tmp_path / file_name, {name: values for name, values in columns.items() if word not in name})
        with pytest.raises(SizingError, match=says):
            unit_tables(tmp_path, "synthetic", LIBRARY)
        write_columns(tmp_path / file_name, columns)
    nmos = tables["gmid_nmos"].columns
    middle = len(nmos["vgs"]) // 2
    # the central difference of exp(25 v) over 5 mV steps reads 25 sinh(25 h) / (25 h)
    assert nmos["gm_id"][middle] == approx(25 * np.sinh(25 * SWEEP_STEP) / (25 * SWEEP_STEP), rel=1e-6)
    assert nmos["gds"][middle] / nmos["id"][middle] == approx(0.2, rel=1e-6)
    assert nmos["id_w"][middle] == approx(nmos["id"][middle] / 0.74)
    assert tables["gmid_pmos"].columns["id_w"][middle] == approx(tables["gmid_pmos"].columns["id"][middle] / 1.12)


def test_iv_deck_walks_one_inverter_over_its_grid():
    from sizing.characterize import iv_deck
    lines = iv_deck("header.spice", ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n").splitlines()

    # one inv_1 and nothing else that the sweep must solve
    assert [line for line in lines if line[:1].upper() == "X"] == ["Xiv ivout ivin vdd 0 sg13g2_inv_1"]
    assert "dc vivwalk 0 $&iv_last 1" in lines and "wrdata iv.txt iv_in iv_out iv_current" in lines

    # the walk's index k sets the input to floor(k / n) steps and the output to k mod n steps (n = 81 at 0.8 V)
    sources = {line.split()[0]: line.split("=", 1)[1].replace("v(ivwalk)", "k").replace("iv_points", "n")
               for line in lines if line.startswith(("Bivin", "Bivout"))}
    for k, vin, vout in ((0, 0.0, 0.0), (9, 0.0, 0.09), (81, 0.01, 0.0), (100, 0.01, 0.19), (6560, 0.8, 0.8)):
        values = {name: eval(text, {"floor": math.floor, "k": k, "n": 81}) for name, text in sources.items()}
        assert values["Bivin"] == approx(vin) and values["Bivout"] == approx(vout), k


def test_unit_deck_measures_the_bus_off():
    from sizing.characterize import unit_deck
    from sizing.netlist import channel_lines, read_testbus
    channel = channel_lines((CASES / "sizing_channel.spice").read_text())
    bus = read_testbus((CASES / "sizing_testbus.spice").read_text())
    devices = {"sg13_lv_nmos": "w=740n l=130n", "sg13_lv_pmos": "w=1.12u l=130n"}
    lines = unit_deck("header.spice", "", devices, channel[2], "vref.spice", bus).splitlines()

    # every gate off, the pin loaded, cm1 driven in the first AC run and cm2 in the second
    assert ("Xbus bus_sel_vref bus_sel_vref_n bus_sel_cm1 bus_sel_cm1_n bus_sel_cm2 bus_sel_cm2_n "
            "bus_vref bus_cm1 bus_cm2 bus_atest vdd 0 bb_testbus") in lines
    assert "Vbus_sel_cm1 bus_sel_cm1 0 0" in lines and "Vbus_sel_cm1_n bus_sel_cm1_n 0 {vdd}" in lines
    assert "Vbus_sel_cm2 bus_sel_cm2 0 0" in lines and "Vbus_sel_vref_n bus_sel_vref_n 0 {vdd}" in lines
    assert "Rbus_pin bus_atest 0 1e+08" in lines and "Cbus_pin bus_atest 0 1e-11" in lines
    assert ".subckt bb_testbus sel_vref sel_vref_n sel_cm1 sel_cm1_n sel_cm2 sel_cm2_n vref cm1 cm2 atest vdd vss" in lines
    runs = [index for index, line in enumerate(lines) if line.startswith("ac ")]
    assert len(runs) == 2
    assert lines.index("alter vbus_cm1 ac = 1") < runs[0] < lines.index("alter vbus_cm1 ac = 0")
    assert runs[0] < lines.index("alter vbus_cm2 ac = 1") < runs[1]
    assert lines.index("alter vbus_cm1 dc = $&trip1") < runs[0]

    # bb_vref drives the bus's vref port and takes a 1 uA probe in the first run only
    assert "Xvref bus_vref vref_sup 0 bb_vref" in lines and "Ivref 0 bus_vref dc 0 ac 0" in lines
    assert not any(line.startswith("Vbus_vref ") for line in lines)
    assert lines.index("alter ivref ac = 1e-06") < runs[0] < lines.index("alter ivref ac = 0") < runs[1]
    assert "let vref_y = 1e-06 / v(bus_vref)" in lines


def test_unit_deck_selects_each_gate_into_a_held_pin():
    from sizing.characterize import unit_deck
    from sizing.netlist import channel_lines, read_testbus
    channel = channel_lines((CASES / "sizing_channel.spice").read_text())
    bus = read_testbus((CASES / "sizing_testbus.spice").read_text())
    devices = {"sg13_lv_nmos": "w=740n l=130n", "sg13_lv_pmos": "w=1.12u l=130n"}
    lines = unit_deck("header.spice", "", devices, channel[2], "vref.spice", bus).splitlines()
    print("\n".join(line for line in lines if "sel_cm1" in line))

    # the cm1 bus has its NMOS gate high and its PMOS gate low, and every other select off
    assert "Vsel_cm1_sel_cm1 cm1_sel_cm1 0 {vdd}" in lines and "Vsel_cm1_sel_cm1_n cm1_sel_cm1_n 0 0" in lines
    assert "Vsel_cm1_sel_cm2 cm1_sel_cm2 0 0" in lines and "Vsel_cm1_sel_vref_n cm1_sel_vref_n 0 {vdd}" in lines
    assert "Vsel_off_sel_cm1 off_sel_cm1 0 0" in lines and "Vsel_off_sel_cm1_n off_sel_cm1_n 0 {vdd}" in lines
    assert ("Xsel_cm1 cm1_sel_vref cm1_sel_vref_n cm1_sel_cm1 cm1_sel_cm1_n cm1_sel_cm2 cm1_sel_cm2_n "
            "cm1_vref cm1_cm1 cm1_cm2 cm1_atest vdd 0 bb_testbus") in lines

    # the pin sits at its node's level, cm1 is driven in the first run and its current is read
    runs = [index for index, line in enumerate(lines) if line.startswith("ac ")]
    assert lines.index("alter vsel_cm1_atest dc = $&trip1") < runs[0]
    assert lines.index("alter vsel_vref_atest dc = $&vref") < runs[0]
    assert lines.index("alter vsel_cm1_cm1 ac = 1") < runs[0] < lines.index("alter vsel_cm1_cm1 ac = 0") < runs[1]
    assert "let gate_cm1 = -i(vsel_cm1_cm1)" in lines and "let bus_vref = -i(vsel_off_vref)" in lines
    assert "Xcmim1 cmim1 0 cap_cmim w=6e-05 l=6e-05" in lines


def test_cmim_terms_separate_area_and_edge():
    from sizing.characterize import cmim_terms
    terms = cmim_terms([(1.5 * 400 + 0.04 * 80) * 1e-15, (1.5 * 3600 + 0.04 * 240) * 1e-15])
    assert terms["cmim_area"] == approx(1.5) and terms["cmim_edge"] == approx(0.04)
    with pytest.raises(SizingError, match="two squares"):
        cmim_terms([1e-12])
