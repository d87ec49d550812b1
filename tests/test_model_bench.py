"""Known-answer tests of the model bench's readers: block runs and passives from synthetic tables."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import wrdata
from model import ModelError
from model.bench import above_half_gain, block_parameters, passive_values, read_table
from model.decks import PASSIVE_GROUPS, passive_groups, passives_deck
from sizing.netlist import channel_lines, channel_view

TONE_CURRENT = 20e-6
CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(3, 8, 51)

KNOWN = {"a1": 9.2, "p1": 45e6, "a2": 8.6, "p2": 110e6, "cin_ota": 680e-15, "go2": 84e-6, "co2": 250e-15,
         "gcm": 1.9e-3, "en": 6.4e-9, "fc": 1.9e6, "a0": 79.0, "k3": 0.12, "k3_gm": 46.0, "vos": 1.3e-4, "cm_err": 3.4e-3}


def complex_columns(**vectors):
    columns = {}
    for name, vector in vectors.items():
        columns[f"re_{name}"] = vector.real
        columns[f"im_{name}"] = vector.imag
    return columns


def write_block(folder):
    """The seven tables of a block run, made from KNOWN; stage 1 is three times slower with the outputs open."""
    omega = 2 * math.pi * FREQUENCY
    input_y = 1e-10 + 1j * omega * KNOWN["cin_ota"]
    held = KNOWN["a1"] / (1 + 1j * FREQUENCY / KNOWN["p1"])
    stage1 = KNOWN["a1"] / (1 + 1j * FREQUENCY / (KNOWN["p1"] / 3))
    output = stage1 * KNOWN["a2"] / (1 + 1j * FREQUENCY / KNOWN["p2"])
    wrdata.write(folder / "forward.txt", "frequency", FREQUENCY,
                 complex_columns(stage1=stage1, output=output, input_y=input_y))
    wrdata.write(folder / "forward_held.txt", "frequency", FREQUENCY, complex_columns(stage1_held=held))
    wrdata.write(folder / "output_dm.txt", "frequency", FREQUENCY,
                 complex_columns(dm_y=KNOWN["go2"] + 1j * omega * KNOWN["co2"]))
    wrdata.write(folder / "output_cm.txt", "frequency", FREQUENCY,
                 complex_columns(cm_y=KNOWN["gcm"] + 1j * omega * 300e-15))

    noise_frequency = np.logspace(2, 6, 21)
    density = KNOWN["en"] * np.sqrt(1 + KNOWN["fc"] / noise_frequency)
    wrdata.write(folder / "noise.txt", "frequency", noise_frequency, {"density": density})

    # The output limits at 0.7 V, so the sweep reaches past the cubic's span as the bench's does.
    vod = np.linspace(-0.7, 0.7, 1401)
    swept = KNOWN["vos"] + (vod + KNOWN["k3"] * vod**3) / KNOWN["a0"]
    reference = np.full_like(vod, 0.4)
    wrdata.write(folder / "transfer.txt", "v-sweep", swept,
                 {"vod": vod, "out_cm": reference * (1 + KNOWN["cm_err"]), "stage1_cm": reference * 1.015,
                  "ref": reference})
    # Stage 2 into held outputs, an expanding transconductance as in weak inversion
    v1 = np.linspace(-0.4, 0.4, 801)
    half_gm = KNOWN["a2"] * KNOWN["go2"] / 2
    wrdata.write(folder / "held.txt", "v-sweep", v1 / KNOWN["a1"],
                 {"v1": v1, "i_out": half_gm * (v1 + KNOWN["k3_gm"] * v1**3)})
    return folder


@pytest.fixture
def block(tmp_path):
    return write_block(tmp_path)


def test_block_parameters_from_known_tables(block):
    found, checks = block_parameters(block, TONE_CURRENT)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    assert found["a1"] == pytest.approx(KNOWN["a1"], rel=1e-3)
    assert found["p1"] == pytest.approx(KNOWN["p1"], rel=1e-6)
    assert found["go2"] == pytest.approx(KNOWN["go2"], rel=1e-6)
    assert found["gm2"] == pytest.approx(KNOWN["a2"] * KNOWN["go2"], rel=1e-3)
    assert found["co2"] == pytest.approx(KNOWN["co2"], rel=1e-6)
    assert found["cin_ota"] == pytest.approx(KNOWN["cin_ota"], rel=1e-6)
    assert found["gcm"] == pytest.approx(KNOWN["gcm"], rel=1e-6)
    assert found["en"] == pytest.approx(KNOWN["en"], rel=1e-6)
    assert found["fc"] == pytest.approx(KNOWN["fc"], rel=1e-6)
    assert found["k3_gm"] == pytest.approx(KNOWN["k3_gm"], rel=1e-6)
    assert found["k3_out"] == pytest.approx(KNOWN["k3"] + KNOWN["k3_gm"] / KNOWN["a2"] ** 2, rel=1e-4)
    assert checks["held_gm2"] == pytest.approx(KNOWN["a2"] * KNOWN["go2"], rel=1e-6)
    assert checks["open_k3"] == pytest.approx(KNOWN["k3"], rel=1e-4)
    assert found["vos"] == pytest.approx(KNOWN["vos"], rel=1e-4)
    assert found["cm_err"] == pytest.approx(KNOWN["cm_err"], rel=1e-9)
    assert checks["a2"] == pytest.approx(KNOWN["a2"], rel=1e-3)
    assert checks["held_a1"] == pytest.approx(KNOWN["a1"], rel=1e-6)
    assert checks["open_p1_hz"] == pytest.approx(KNOWN["p1"] / 3, rel=1e-6)
    assert checks["p2_hz"] == pytest.approx(KNOWN["p2"], rel=1e-6)
    assert checks["a0_dc"] == pytest.approx(KNOWN["a0"], rel=1e-6)
    assert checks["stage1_cm_err"] == pytest.approx(0.015, rel=1e-9)


@pytest.mark.parametrize("table, case, message", [
    ("forward.txt", "model_garbled_forward.txt", "not a number"),
    ("noise.txt", "model_garbled_noise.txt", "lacks the vectors density"),
    ("transfer.txt", "model_garbled_transfer.txt", "columns where the header has"),
])
def test_garbled_table_fails(block, table, case, message):
    shutil.copy(CASES / case, block / table)
    with pytest.raises(ModelError, match=message) as error:
        block_parameters(block, TONE_CURRENT)
    print(f"{case}: {error.value}")


@pytest.mark.parametrize("table", ["forward.txt", "forward_held.txt", "output_dm.txt", "output_cm.txt", "noise.txt",
                                   "transfer.txt", "held.txt"])
def test_missing_table_fails(block, table):
    (block / table).unlink()
    with pytest.raises(ModelError, match="no such file"):
        block_parameters(block, TONE_CURRENT)


def test_held_run_must_reach_the_tone_current(block):
    with pytest.raises(ModelError, match="the held run reaches"):
        block_parameters(block, 1e-3)


def test_read_table_names_missing_vectors(block):
    with pytest.raises(ModelError, match="lacks the vectors vout"):
        read_table(block / "transfer.txt", ["vod", "vout"])


def test_above_half_gain_stops_at_half():
    response = 10 / (1 + 1j * FREQUENCY / 1e6)
    frequency, kept = above_half_gain(FREQUENCY, response, "stage")
    assert np.all(np.abs(kept) >= 5)
    assert frequency[-1] < math.sqrt(3) * 1e6 <= FREQUENCY[len(frequency)]


def test_above_half_gain_needs_points():
    response = 10 / (1 + 1j * FREQUENCY / 1e3) ** 4
    with pytest.raises(ModelError, match="falls to half"):
        above_half_gain(FREQUENCY, response, "stage")


def write_passives(folder, values):
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    columns = {}
    for group in PASSIVE_GROUPS:
        if group.startswith("r"):
            admittance = np.full(len(frequency), 1 / values[group], dtype=complex)
        else:
            admittance = 2j * math.pi * frequency * values[group]
        columns |= complex_columns(**{f"y_{group}": admittance})
    wrdata.write(folder / "passives.txt", "frequency", frequency, columns)


def test_passive_values_keep_each_side(tmp_path):
    values = {"rin_p": 50.0e3, "rin_m": 50.2e3, "rf_p": 50.0e3, "rf_m": 100.1e3, "cf_p": 1.59e-12,
              "cf_m": 1.60e-12, "cload_p": 5.6e-12, "cload_m": 5.5e-12, "cin_p": 3.04e-12, "cin_m": 3.02e-12}
    write_passives(tmp_path, values)
    found = passive_values(tmp_path)
    for group, value in values.items():
        assert found[group] == pytest.approx(value, rel=1e-7)


def test_passive_values_refuse_a_negative_part(tmp_path):
    values = {"rin_p": 50e3, "rin_m": 50e3, "rf_p": -100e3, "rf_m": 100e3, "cf_p": 1.59e-12,
              "cf_m": 1.59e-12, "cload_p": 5.6e-12, "cload_m": 5.6e-12, "cin_p": 3.04e-12, "cin_m": 3.04e-12}
    write_passives(tmp_path, values)
    with pytest.raises(ModelError, match="rf_p part measures"):
        passive_values(tmp_path)


def test_missing_passives_fail(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        passive_values(tmp_path)


def test_input_capacitors_are_measured_alone_on_their_own_input():
    named = channel_lines(channel_view(ROOT))[2]
    groups = passive_groups(named)
    for side, net in (("p", "ip"), ("m", "im")):
        (line,) = groups[f"cin_{side}"]
        print(line)
        assert line.split()[:3] == [f"XCin_{side}", net, "vss"] and "cap_cmim" in line
    deck = passives_deck("header.spice", groups)
    assert "XCin_p_cin_p a_cin_p 0 cap_cmim w=" in deck
    assert "let y_cin_m = -i(va_cin_m)" in deck

    # a network without its input pair stops the bench
    del named["xcin_m"]
    with pytest.raises(ModelError, match="no element matching XCIN_M"):
        passive_groups(named)
