"""Known-answer tests of the compiled Verilog-A model in ngspice."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import wrdata
from model.decks import model_card
from model.fit import closed_loop_gain

SOURCE = Path(__file__).resolve().parents[1] / "model" / "bb_channel.va"
VDD = 0.8

PARAMETERS = {"rin_p": 50e3, "rin_m": 50e3, "rf_p": 100e3, "rf_m": 100e3, "cf_p": 1.59e-12, "cf_m": 1.59e-12,
              "cload_p": 5.6e-12, "cload_m": 5.6e-12, "cin_p": 3.04e-12, "cin_m": 3.04e-12, "cin_ota": 0.6e-12, "a1": 10.0, "p1": 20e6, "gm2": 20e-6,
              "go2": 2e-6, "co2": 0.25e-12, "gcm": 50e-6, "k3_gm": 0.0, "k3_out": 0.0, "cm_err": 0.0, "vos": 0.0,
              "en": 30e-9, "fc": 50e3}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "bb_channel.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0 and target.is_file(), "openvaf could not compile the model"
    return target


def simulate(folder, osdi, parameters, analysis, outputs):
    """Run the model from a 1 kOhm differential source with CM at vdd/2 and read the file it writes."""
    card = model_card(parameters)
    assert card.startswith(".model bb_model bb_channel ")
    deck = [
        "* model known-answer run",
        card,
        ".option reltol=1e-6 vntol=1e-9",
        f"Vdd vdd 0 {VDD}",
        f"Vcm src_cm 0 {VDD / 2}",
        "Vsp src_p src_cm dc 0 ac 0.5",
        "Vsm src_cm src_m dc 0 ac 0.5",
        "Rsp src_p inp 500",
        "Rsm src_m inm 500",
        "Ndut inp inm outp outm vdd 0 bb_model",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *analysis,
        f"wrdata result.txt {' '.join(outputs)}",
        ".endc",
        ".end",
    ]
    path = folder / "deck.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    print(result.stdout[-2000:] + result.stderr[-2000:])
    assert result.returncode == 0
    return wrdata.read(folder / "result.txt", min_points=1)


def test_gain_at_10k_follows_the_nodal_equations(tmp_path, osdi):
    table = simulate(tmp_path, osdi, PARAMETERS, ["ac lin 1 10e3 10e3", "let vod = v(outp) - v(outm)"], ["vod"])
    found = abs(table.complex("vod")[0])
    expected = closed_loop_gain(PARAMETERS, 1e3)
    print(f"gain at 10 kHz: {found:.6g}, nodal {expected:.6g}")
    assert found == pytest.approx(expected, rel=2e-3)


def test_one_rf_unit_missing_lowers_the_gain(tmp_path, osdi):
    parameters = PARAMETERS | {"rf_p": 50e3, "cf_p": 0.795e-12}
    table = simulate(tmp_path, osdi, parameters, ["ac lin 1 10e3 10e3", "let vod = v(outp) - v(outm)"], ["vod"])
    found = abs(table.complex("vod")[0])
    expected = closed_loop_gain(parameters, 1e3)
    print(f"one Rf unit missing: {found:.6g}, nodal {expected:.6g}")
    assert found == pytest.approx(expected, rel=2e-3)
    assert 20 * math.log10(found) < 4.0


def test_offset_and_cm_error_at_the_outputs(tmp_path, osdi):
    parameters = PARAMETERS | {"vos": 1e-3, "cm_err": 0.02, "a1": 1e4}
    table = simulate(tmp_path, osdi, parameters, ["dc vcm 0.4 0.4 0.1", "let vod = v(outp) - v(outm)",
                                                   "let vcm = (v(outp) + v(outm)) / 2"], ["vod", "vcm"])
    gain_ideal = 100e3 / 50.5e3
    series = 1 / (100e3 + 50.5e3)
    target = 1.02 * VDD / 2
    common_mode = (target * parameters["gcm"] + VDD / 2 * series) / (parameters["gcm"] + series)
    print(f"offset {table.real('vod')[0] * 1e3:.4f} mV, CM {table.real('vcm')[0]:.5f} V")
    assert table.real("vod")[0] == pytest.approx(-1e-3 * (1 + gain_ideal), rel=1e-3)
    assert table.real("vcm")[0] == pytest.approx(common_mode, abs=10e-6)


def test_third_order_coefficient_near_open_loop(tmp_path, osdi):
    # Rf of 1 TOhm opens the loop, so the input is the source and the output follows the inverse cubic.
    parameters = PARAMETERS | {"rf_p": 1e12, "rf_m": 1e12, "rin_p": 1.0, "rin_m": 1.0, "k3_out": 0.5}
    table = simulate(tmp_path, osdi, parameters,
                     ["dc vsp -4e-3 4e-3 0.5e-3", "let vid = v(inp) - v(inm)", "let vod = v(outp) - v(outm)"],
                     ["vid", "vod"])
    vid, vod = table.real("vid"), table.real("vod")
    gain = parameters["a1"] * parameters["gm2"] / parameters["go2"]
    print(f"open loop: vod from {vod.min():.4f} to {vod.max():.4f} V")
    assert vod.max() > 0.3
    assert np.allclose(vid, (vod + 0.5 * vod**3) / gain, rtol=1e-5, atol=1e-10)


def test_input_noise_density_and_flicker_corner(tmp_path, osdi):
    # An OTA density 40 times the resistors' makes their share negligible.
    parameters = PARAMETERS | {"en": 2e-6, "fc": 10e3, "a1": 1e3}
    table = simulate(tmp_path, osdi, parameters,
                     ["noise v(outp,outm) vsp dec 1 1e3 1e5", "setplot previous", "let density = inoise_spectrum"],
                     ["density"])
    noise_gain = (50.5e3 + 100e3) / 100e3
    for frequency, density in zip(table.scale, table.real("density")):
        expected = 2e-6 * noise_gain * math.sqrt(1 + 10e3 / frequency)
        print(f"{frequency:g} Hz: {density * 1e9:.2f} nV/rtHz, expected {expected * 1e9:.2f}")
        assert density == pytest.approx(expected, rel=0.01)


def test_input_capacitors_load_each_input(tmp_path, osdi):
    # Rf of 1 TOhm and no Cf leave each input port with Rin into its own capacitors to vss, and Rin of 1 Ohm
    # puts the 500 Ohm source's pole near 100 MHz.
    parameters = PARAMETERS | {"rf_p": 1e12, "rf_m": 1e12, "cf_p": 0.0, "cf_m": 0.0, "rin_p": 1.0, "rin_m": 1.0,
                               "cin_m": 1.5e-12}
    table = simulate(tmp_path, osdi, parameters, ["ac dec 10 1e6 1e9", "let vinp = v(inp)", "let vinm = v(inm)"],
                     ["vinp", "vinm"])
    s = 2j * math.pi * table.scale
    for name, side, sign in (("vinp", "p", 1), ("vinm", "m", -1)):
        resistance = parameters[f"rin_{side}"]
        capacitance = parameters[f"cin_{side}"] + parameters["cin_ota"]
        expected = sign * 0.5 * (1 + s * resistance * capacitance) / (1 + s * (resistance + 500) * capacitance)
        error = np.max(np.abs(table.complex(name) / expected - 1))
        print(f"{name}: {capacitance * 1e12:.2f} pF, pole {1 / (2 * math.pi * 501 * capacitance) / 1e6:.1f} MHz, "
              f"largest error {error:.2e}")
        assert error < 1e-4
        assert abs(table.complex(name)[-1]) < abs(table.complex(name)[0]) / 5
