"""Known-answer tests of the netlist reader."""

from pathlib import Path

import pytest

from sizing import SizingError
from sizing.netlist import (bus_instance, channel_lines, code_levels, core_wires, device_form, expand_includes,
                            kit_strength, model_nets, net_capacitance, net_labels, read_input_pair, read_load, read_ota,
                            read_testbus,
                            spice_number, subcircuits)
from sizing.simulate import closed_loop_deck, open_loop_deck

CASES = Path(__file__).parent / "cases"


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its 1e-12 absolute floor, which would pass any femtofarad."""
    return pytest.approx(expected, rel=rel, abs=abs)


def ota_text():
    return (CASES / "sizing_ota.spice").read_text()


def test_counts_follow_the_cell_names():
    stage1, stage2, nets = read_ota(ota_text())
    assert stage1.units("i1") == 12 and stage1.positions["i1"] == [4, 4, 4]
    assert stage1.units("i7") == 5
    assert stage2.units("i1") == 6 and stage2.units("i6") == 6 and stage2.positions["i6"] == [2, 2, 2]
    assert stage2.units("i2") == 2 and stage2.units("i3") == 2
    assert stage2.units("i7") == 2
    assert stage1.ratio("i2", "i3") == approx(1.5)
    assert stage1.ratio("i7", "i4") == approx(2.5)
    assert stage2.ratio("i4", "i5") == approx(1.0)


def test_stage_ports_map_to_the_ota_nets():
    stage1, stage2, nets = read_ota(ota_text())
    assert nets["s1"]["op"] == "o1p" and nets["s1"]["om"] == "o1m" and nets["s1"]["cm"] == "cm1"
    assert nets["s2"]["ip"] == "o1p" and nets["s2"]["op"] == "op" and nets["s2"]["g6"] == "g6_2"
    assert model_nets(nets) == {"ip", "im", "o1p", "o1m", "cm1", "feed1", "g6_1", "vref", "op", "om", "cm2",
                                "feed2", "g6_2"}


def test_wire_loads_of_the_schematic():
    stage1, stage2, nets = read_ota(ota_text())
    capacitance = net_capacitance(ota_text(), "bb_ota", model_nets(nets))
    wires = core_wires(nets, capacitance)

    # the stage's own 15 fF on each output and bb_ota's 10 fF between the stages
    assert wires.ground == approx({"1g6": 20e-15, "1op": 25e-15, "1om": 25e-15, "1cm": 5e-15, "2g6": 5e-15,
                                   "2op": 10e-15, "2om": 10e-15})
    assert wires.between == {}
    assert capacitance.resistors == 0


def test_wire_loads_of_a_flat_extraction():
    stage1, stage2, nets = read_ota(ota_text())
    flat = (CASES / "sizing_ota_flat.spice").read_text()
    capacitance = net_capacitance(flat, "bb_ota", model_nets(nets))
    wires = core_wires(nets, capacitance)
    print(f"to ground {wires.ground}, between {wires.between}")

    # a capacitor to a supply, the substrate or an inner net loads its model net; one between two model
    # nets stays a pair under the model's labels
    assert wires.ground == approx({"1op": 12e-15, "1om": 11e-15, "1cm": 4e-15, "2op": 8e-15, "2om": 6e-15,
                                   "2cm": 2.5e-15, "2g6": 1.5e-15, "ip": 3e-15, "im": 3.5e-15, "vref": 6e-15})
    assert wires.between == approx({("1om", "1op"): 3e-15, ("1feed", "1g6"): 2e-15, ("2om", "2op"): 5e-15,
                                    ("im", "ip"): 2e-15, ("1op", "2op"): 0.5e-15})
    assert wires.on("1op") == approx(15.5e-15) and wires.on("1g6") == approx(2e-15)
    assert capacitance.resistors == 0

    # the inner net of the flat netlist is no model net and carries only its own load
    assert "xstage2_n7" in capacitance.nets and "xstage2_n7" not in capacitance.to_ground

    # a wire resistor is counted, and a model net that the netlist lacks fails
    split = net_capacitance(flat.replace("C16 xstage2_n7 vss 9f", "R0 xstage2_n7 vss 10"), "bb_ota",
                            model_nets(nets))
    assert split.resistors == 1
    with pytest.raises(SizingError, match="has no net feed2"):
        net_capacitance(flat.replace("feed2", "feed2_x"), "bb_ota", model_nets(nets))
    with pytest.raises(SizingError, match="no subcircuit bb_ota"):
        net_capacitance(flat.replace("bb_ota", "bb_core"), "bb_ota", model_nets(nets))


def test_each_model_net_has_one_label():
    stage1, stage2, nets = read_ota(ota_text())
    labels = net_labels(nets)
    assert labels["o1p"] == "1op" and labels["o1m"] == "1om" and labels["op"] == "2op" and labels["vref"] == "vref"
    assert labels["g6_1"] == "1g6" and labels["feed2"] == "2feed" and labels["ip"] == "ip"
    assert len(set(labels.values())) == len(labels) == 13

    # a net that is two different model nodes fails
    nets["s2"]["cm"] = nets["s1"]["cm"]
    with pytest.raises(SizingError, match="net cm1 is both 1cm and 2cm"):
        net_labels(nets)


def test_device_form_follows_the_extraction():
    flat = (CASES / "sizing_ota_flat.spice").read_text()
    assert device_form(flat, "bb_ota") == 0
    assert device_form(ota_text(), "bb_ota") is None
    first = "X0 o1m ip vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1"
    assert first in flat
    assert device_form(flat.replace(" pre_layout=0", ""), "bb_ota") == 1
    with pytest.raises(SizingError, match="mix pre_layout values 0, 1"):
        device_form(flat.replace(first + " ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06 pre_layout=0",
                                 first + " ad=1.4e-13 as=1.95e-13 pd=1.125e-06 ps=1.65e-06", 1), "bb_ota")
    with pytest.raises(SizingError, match="X0 has 4 fingers"):
        device_form(flat.replace(first, first.replace("ng=1", "ng=4"), 1), "bb_ota")


def test_device_form_skips_the_kit_cells_of_a_schematic():
    kit = ".subckt sg13g2_inv_4 Y A VDD VSS\nXP0 Y A VDD VDD sg13_lv_pmos w=4.48u l=130.00n ng=4\n.ends\n"
    text = ota_text().replace(".subckt sg13g2_inv_4 Y A VDD VSS\n.ends\n", kit)
    assert "ng=4" in text
    assert device_form(text, "bb_ota") is None


def test_included_netlist_is_read_and_the_first_definition_counts(tmp_path):
    # signoff includes a netlist given by file and puts an extracted cell ahead of any schematic of it
    (tmp_path / "flat").mkdir()
    (tmp_path / "flat" / "bb_ota.sp").write_text((CASES / "sizing_ota_flat.spice").read_text())
    (tmp_path / "cells.spice").write_text('* cells\n.include "flat/bb_ota.sp"\n' + ota_text())
    text = expand_includes(tmp_path / "cells.spice")
    assert subcircuits(text)["bb_ota"][1][0].startswith("X0 o1m ip vss vss")
    stage1, stage2, nets = read_ota(ota_text())
    capacitance = net_capacitance(text, "bb_ota", model_nets(nets))
    assert capacitance.to_ground["cm1"] == approx(4e-15)

    (tmp_path / "broken.spice").write_text(".include missing.sp\n")
    with pytest.raises(SizingError, match="missing.sp is missing"):
        expand_includes(tmp_path / "broken.spice")
    (tmp_path / "loop.spice").write_text(".include loop.spice\n")
    with pytest.raises(SizingError, match="more than four levels"):
        expand_includes(tmp_path / "loop.spice")


def test_hierarchy_is_flattened_with_extraction_names():
    text = """.subckt inner a b
C1 a n 1f
C2 n b 2f
.ends
.subckt top p q
X1 p q inner
C3 p 0 4f
.ends
"""
    capacitance = net_capacitance(text, "top", {"p", "q", "x1_n"})
    assert capacitance.between == approx({("p", "x1_n"): 1e-15, ("q", "x1_n"): 2e-15})
    assert capacitance.to_ground == approx({"p": 4e-15})
    with pytest.raises(SizingError, match="connects 1 nets to inner"):
        net_capacitance(text.replace("X1 p q inner", "X1 p inner"), "top", {"p"})


def test_output_load_is_read_from_the_channel():
    ports, lines, named = channel_lines((CASES / "sizing_channel.spice").read_text())
    assert read_load(named) == approx((62e-6, 62e-6))
    text = (CASES / "sizing_channel.spice").read_text()
    for old, new, says in (("XCload_m outm vss cap_cmim w=62e-6 l=62e-6", "", "one cap_cmim load from each"),
                           ("XCload_m outm vss cap_cmim w=62e-6", "XCload_m outm vss cap_cmim w=60e-6",
                            "differ in size"),
                           ("XCload_p outp vss cap_cmim w=62e-6 l=62e-6", "XCload_p outp vss cap_cmim", "gives no w")):
        assert old in text
        with pytest.raises(SizingError, match=says):
            read_load(channel_lines(text.replace(old, new))[2])


def test_input_pair_is_read_from_the_channel():
    ports, lines, named = channel_lines((CASES / "sizing_channel.spice").read_text())
    assert read_input_pair(named) == approx((45e-6, 45e-6))
    text = (CASES / "sizing_channel.spice").read_text()
    for old, new, says in (("XCin_m im vss cap_cmim w=45e-6 l=45e-6", "", "one cap_cmim input capacitor from each of ip"),
                           ("XCin_m im vss cap_cmim w=45e-6", "XCin_m im vss cap_cmim w=44e-6", "differ in size"),
                           ("XCin_p ip vss cap_cmim w=45e-6", "XCin_p ip vss cap_cmim w=forty", "not a SPICE number"),
                           ("XCin_p ip vss cap_cmim w=45e-6 l=45e-6", "XCin_p ip vss cap_cmim w=45e-6", "gives no w"),
                           ("XCin_m im vss", "XCin_m ip vss", "two cap_cmim input capacitors on ip")):
        assert old in text
        with pytest.raises(SizingError, match=says) as error:
            read_input_pair(channel_lines(text.replace(old, new))[2])
        print(f"{says}: {error.value}")

    # a capacitor from ip to another net is not an input capacitor
    assert read_input_pair(channel_lines(text.replace("XCin_p ip vss", "XCin_p vss ip"))[2]) == approx((45e-6, 45e-6))
    with pytest.raises(SizingError, match="one cap_cmim input capacitor"):
        read_input_pair(channel_lines(text.replace("XCin_p ip vss", "XCin_p ip vdd"))[2])


def test_wrong_kit_name_fails():
    with pytest.raises(SizingError, match="nokit_inv_1 is not a kit inverter"):
        read_ota((CASES / "sizing_ota_nokit.spice").read_text())
    with pytest.raises(SizingError, match="not a kit inverter"):
        kit_strength("sg13g2_inv_3")
    assert kit_strength("SG13G2_INV_16") == 16


@pytest.mark.parametrize("old, new, says", [
    ("XI7_0 feed vref vdd vss sg13g2_inv_1", "XI7_0 feed vref vdd vss sg13g2_inv_1 m=2", "carries m="),
    ("XI4_0 feed cm vdd vss sg13g2_inv_1", "XI4_0 feed om vdd vss sg13g2_inv_1", "position I4 needs feed cm"),
    ("XI4_0 feed cm vdd vss sg13g2_inv_1", "XSPARE_0 feed cm vdd vss sg13g2_inv_1", "names no position"),
    ("XI5_0 feed feed vdd vss sg13g2_inv_1\nXI5_1 feed feed vdd vss sg13g2_inv_1\n", "", "no instance in position I5"),
    ("Xstage2 o1p o1m op om", "Xstage2 o1m o1p op om", "must drive stage 2's inputs"),
])
def test_broken_netlists_fail(old, new, says):
    text = ota_text()
    assert old in text
    with pytest.raises(SizingError, match=says):
        read_ota(text.replace(old, new, 1))


def test_dummies_are_not_counted():
    text = ota_text().replace("XI7_0 feed vref vdd vss sg13g2_inv_1",
                              "XDUM_0 vss vdd vdd vss sg13g2_inv_4\nXI7_0 feed vref vdd vss sg13g2_inv_1", 1)
    stage1, stage2, between = read_ota(text)
    assert stage1.units("i7") == 5 and stage1.units("i1") == 12
    assert sum(stage1.units(position) for position in stage1.positions) == sum(
        read_ota(ota_text())[0].units(position) for position in stage1.positions)
    with pytest.raises(SizingError, match="dummy XDUM_0 connects vss ip vdd vss"):
        read_ota(text.replace("XDUM_0 vss vdd", "XDUM_0 vss ip", 1))


def test_missing_ota_fails():
    with pytest.raises(SizingError, match="no subcircuit bb_ota"):
        read_ota(ota_text().replace("bb_ota", "bb_other"))


def test_spice_numbers():
    assert spice_number("20f") == approx(20e-15)
    assert spice_number("1.5meg") == approx(1.5e6)
    assert spice_number("98.2e-6") == approx(98.2e-6)
    assert spice_number("10fF") == approx(10e-15)
    with pytest.raises(SizingError, match="not a SPICE number"):
        spice_number("ten")


def test_channel_drops_the_test_logic():
    ports, lines, named = channel_lines((CASES / "sizing_channel.spice").read_text())
    names = [line.split()[0].lower() for line in lines]
    assert "xdecoder" not in names and "xbus" not in names
    assert "xrpd_t0" not in names and "xrpd_t1" not in names
    assert {"xcore", "xvref", "xrin_p", "xrf_p1", "xrf_p2", "xcf_p", "rwire_op", "cwire_ip"} <= set(names)
    with pytest.raises(SizingError, match="no element xcf_p"):
        channel_lines((CASES / "sizing_channel.spice").read_text().replace("XCf_p", "XCx_p"))


def bus_text():
    return (CASES / "sizing_testbus.spice").read_text()


def test_open_loop_deck_breaks_only_the_inputs():
    channel = channel_lines((CASES / "sizing_channel.spice").read_text())
    bus = read_testbus(bus_text())
    deck = open_loop_deck("header.spice", "cells.spice", "vref.spice", channel, bus)
    assert "Xcore ota_ip ota_im core_op core_om cm1 cm2 feed1 g6_1 feed2 g6_2 vref vdd vss bb_ota" in deck
    assert "Lbreak_p ip ota_ip 1e9" in deck and "Cdrive_m drive_m ota_im 1" in deck
    closed = closed_loop_deck("header.spice", "cells.spice", "vref.spice", channel, bus)
    assert "Xcore ip im core_op core_om" in closed
    assert "Vinj_f1 g6_1 feed1" in closed and "Rstrap_1 feed1 g6_1 50" in closed
    assert "set num_threads=1" in closed and "set num_threads=1" in deck


def test_bus_gates_are_held_off_by_device_type():
    bus = read_testbus(bus_text())
    print(f"bus off levels: {bus.off_levels}")
    assert bus.ports[7:9] == ["cm1", "cm2"]
    assert bus.off_levels == {"sel_vref": "0", "sel_vref_n": "{vdd}", "sel_cm1": "0", "sel_cm1_n": "{vdd}",
                              "sel_cm2": "0", "sel_cm2_n": "{vdd}"}
    assert bus.text.lstrip().startswith(".subckt bb_testbus") and bus.text.rstrip().endswith(".ends bb_testbus")
    assert bus.selects == {"vref": ["sel_vref", "sel_vref_n"], "cm1": ["sel_cm1", "sel_cm1_n"],
                           "cm2": ["sel_cm2", "sel_cm2_n"]}
    assert bus.on_levels("cm2") == {"sel_cm2": "{vdd}", "sel_cm2_n": "0"}

    # a select wired to the other device type flips its level
    swapped = read_testbus(bus_text().replace("XMn_cm1 cm1 sel_cm1 ", "XMn_cm1 cm1 sel_cm1_n ")
                           .replace("XMp_cm1 cm1 sel_cm1_n ", "XMp_cm1 cm1 sel_cm1 "))
    assert swapped.off_levels["sel_cm1"] == "{vdd}" and swapped.off_levels["sel_cm1_n"] == "0"


@pytest.mark.parametrize("old, new, says", [
    ("bb_testbus", "bb_otherbus", "no subcircuit bb_testbus"),
    ("vref cm1 cm2 atest vdd vss\n", "vref cm1 cmx atest vdd vss\n", "no port cm2"),
    ("XMp_cm1 cm1 sel_cm1_n bus", "XMp_cm1 cm1 sel_cm1 bus", "drives both NMOS and PMOS"),
    ("XMn_vref vref sel_vref bus", "XMn_vref vref cm1 bus", "not a select port"),
    ("XMn_cm2 cm2 sel_cm2 bus", "XMn_cm2 cm1 sel_cm2 bus", "cm1 is reached by 2 NMOS and 1 PMOS gates"),
    ("XMn_vref vref sel_vref bus", "XMn_vref atest sel_vref bus", "vref is reached by 0 NMOS and 1 PMOS gates"),
])
def test_broken_bus_fails(old, new, says):
    assert old in bus_text()
    with pytest.raises(SizingError, match=says):
        read_testbus(bus_text().replace(old, new))


def test_channel_deck_holds_the_bus_off():
    channel = channel_lines((CASES / "sizing_channel.spice").read_text())
    bus = read_testbus(bus_text())
    lines = bus_instance(channel[2], bus)
    assert lines[0] == "Xbus s0 s0n s1 s1n s2 s2n vref cm1 cm2 atest vdd vss bb_testbus"
    assert sorted(lines[1:]) == sorted(["Vbus_s0 s0 0 0", "Vbus_s0n s0n 0 {vdd}", "Vbus_s1 s1 0 0",
                                        "Vbus_s1n s1n 0 {vdd}", "Vbus_s2 s2 0 0", "Vbus_s2n s2n 0 {vdd}"])
    closed = closed_loop_deck("header.spice", "cells.spice", "vref.spice", channel, bus)
    assert all(line in closed.splitlines() for line in lines)
    assert "Cat atest 0 1e-11" in closed.splitlines()

    # each code turns on the selects of its node
    assert code_levels(channel[2], bus) == {"01": {"vbus_s0": "{vdd}", "vbus_s0n": "0"},
                                            "10": {"vbus_s1": "{vdd}", "vbus_s1n": "0"},
                                            "11": {"vbus_s2": "{vdd}", "vbus_s2n": "0"}}
    assert "alter vbus_s1 dc = $rail_text" in closed.splitlines() and "alter vbus_s1n dc = 0" in closed.splitlines()
    assert "wrdata outer10_voltage.txt re_tv im_tv" in closed.splitlines()

    # the bus must sit on the core's cm nets
    text = (CASES / "sizing_channel.spice").read_text().replace("vref cm1 cm2 atest vdd vss bb_testbus",
                                                                  "vref cm1 cmx atest vdd vss bb_testbus")
    with pytest.raises(SizingError, match="not nets of Xcore"):
        bus_instance(channel_lines(text)[2], bus)
