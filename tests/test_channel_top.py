"""Tests of the top's netlists, the testbenches' wires and the top layout's helpers."""

from pathlib import Path

import pytest

from layout import bb_channel, bb_network
from sizing import SizingError
from sizing.netlist import channel_lines, channel_view, element, subcircuits

ROOT = Path(__file__).resolve().parents[1]


def merged_instances(text, name):
    """The subcircuit's instances with the nets that its resistors join given one name, its capacitors dropped."""
    ports, body = subcircuits(text)[name]
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for line in body:
        kind = line.split()[0][0].lower()
        if kind == "r":
            first, second = element(line)[1]
            parent[find(first)] = find(second)
    instances = {}
    for line in body:
        if line.split()[0][0].lower() == "x":
            instance, nodes, model, _ = element(line)
            instances[instance.lower()] = (model, tuple(find(node) for node in nodes))
    return [find(port) for port in ports], instances


def canonical(ports, instances):
    """Instances with each net named by its first place, so that two netlists that differ only in names compare."""
    names = {net: f"port{index}" for index, net in enumerate(ports)}
    for instance in sorted(instances):
        for net in instances[instance][1]:
            names.setdefault(net, f"net{len(names)}")
    return {instance: (model, tuple(names[net] for net in nodes)) for instance, (model, nodes) in instances.items()}


def test_the_wrapper_is_the_top_with_wires():
    top = canonical(*merged_instances((ROOT / "cells" / "bb_channel.spice").read_text(), "bb_channel"))
    wrapper = canonical(*merged_instances((ROOT / "benches" / "bb_channel_wires.spice").read_text(), "bb_channel"))
    assert wrapper == top


def test_the_top_holds_no_ideal_element():
    _, body = subcircuits((ROOT / "cells" / "bb_channel.spice").read_text())["bb_channel"]
    assert body and all(line.split()[0][0].lower() == "x" for line in body)


def write_tree(tmp_path, network_instance="Xnetwork inp ip outp vss bb_network", network_body="XRin_p inp ip vss rppd w=1u l=10u"):
    (tmp_path / "benches").mkdir(parents=True)
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches" / "bb_channel_wires.spice").write_text(
        ".subckt bb_channel inp outp vdd vss\nXcore ip core_op vref vdd vss bb_ota\nXvref vref vdd vss bb_vref\n"
        f"{network_instance}\nRwire_op core_op outp 20\nCwire_op outp vss 20f\nXRf_p1 outp ip vss rppd w=1u l=10u\n"
        ".ends\n")
    (tmp_path / "cells" / "bb_network.spice").write_text(
        f".subckt bb_network inp ip outp vss\n{network_body}\nXCf_p ip outp cap_cmim w=32.5u l=32.5u\n"
        "XRf_p2 outp mid vss rppd w=1u l=10u\n.ends\n")
    return tmp_path


def test_the_channel_view_puts_the_network_back_under_its_own_names(tmp_path):
    text = channel_view(write_tree(tmp_path))
    ports, body = subcircuits(text)["bb_channel"]
    assert ports == ["inp", "outp", "vdd", "vss"]
    names = [line.split()[0] for line in body]
    assert "Xnetwork" not in names and {"XRin_p", "XCf_p", "XRf_p2", "Rwire_op"} <= set(names)
    assert "XRin_p inp ip vss rppd w=1u l=10u" in body
    assert "XRf_p2 outp mid vss rppd w=1u l=10u" in body


def test_the_channel_view_refuses_a_missing_network_or_a_clash(tmp_path):
    with pytest.raises(SizingError, match="0 bb_network instances"):
        channel_view(write_tree(tmp_path / "none", network_instance="* no network"))
    with pytest.raises(SizingError, match="inner net vref"):
        channel_view(write_tree(tmp_path / "clash", network_body="XRin_p inp vref vss rppd w=1u l=10u"))
    with pytest.raises(SizingError, match="is missing"):
        channel_view(tmp_path / "empty")


def test_the_project_channel_view_reads_the_network():
    ports, kept, named = channel_lines(channel_view(ROOT))
    assert {"xrin_p", "xrf_p1", "xrf_p2", "xcf_p", "xcload_p", "rstrap_1", "rwire_op"} <= set(named)
    assert named["xrf_p1"][0][:2] == ["outm", "rf_p"]


# layout helpers

def test_a_hole_splits_a_rectangle_into_the_rest():
    pieces = bb_channel.subtract([(0.0, 0.0, 10.0, 10.0)], (4.0, 0.0, 6.0, 2.0))
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in pieces) == pytest.approx(96.0)
    for x0, y0, x1, y1 in pieces:
        assert x1 <= 4.0 or x0 >= 6.0 or y0 >= 2.0


def test_a_hole_outside_leaves_the_rectangle():
    assert bb_channel.subtract([(0.0, 0.0, 1.0, 1.0)], (2.0, 2.0, 3.0, 3.0)) == [(0.0, 0.0, 1.0, 1.0)]


def test_a_mirrored_leaf_places_its_points():
    leaf = bb_channel.Leaf("core", None, (100.0, 20.0), rotation=180.0, x_reflection=True)
    assert leaf.place((3.0, 4.0)) == (97.0, 24.0)
    turned = bb_channel.Leaf("decoder", None, (10.0, 5.0), rotation=180.0)
    assert turned.place((1.0, 1.0)) == (9.0, 4.0)
    assert turned.place_box((0.0, 0.0, 2.0, 1.0)) == (8.0, 4.0, 10.0, 5.0)


def test_wires_of_two_nets_too_close_fail():
    canvas = bb_channel.Canvas(bb_channel.gdstk.Cell("probe"))
    canvas.wire(bb_channel.METAL4, (0.0, 0.0), (10.0, 0.0), "ip")
    canvas.wire(bb_channel.METAL5, (5.0, -5.0), (5.0, 5.0), "im")
    with pytest.raises(bb_channel.LayoutError, match="comes within"):
        canvas.wire(bb_channel.METAL4, (0.0, 0.7), (10.0, 0.7), "im")


def test_a_bent_route_has_its_vias_and_resistance():
    canvas = bb_channel.Canvas(bb_channel.gdstk.Cell("probe"))
    canvas.route([(0.0, 0.0), (0.0, 8.0), (4.0, 8.0)], "outp", name="outp")
    cuts = [polygon for polygon in canvas.cell.polygons if (polygon.layer, polygon.datatype) == bb_channel.VIA4]
    assert len(cuts) == 2
    squares = (8.0 + 4.0) / bb_channel.WIRE
    assert canvas.paths["outp"] == (pytest.approx(12.0), pytest.approx(squares * bb_channel.SHEET_OHMS + 2 * bb_channel.CUT_OHMS))


# network plan

NETWORK = """.subckt bb_network inp inm ip im outp outm t0 t1 vss
XCf_p ip outm cap_cmim w=32.5e-6 l=32.5e-6
XCf_m im outp cap_cmim w=32.5e-6 l=32.5e-6
XCin_p ip vss cap_cmim w={cin}e-6 l={cin}e-6
XCin_m im vss cap_cmim w={cin_other}e-6 l={cin_other}e-6
XCload_p outp vss cap_cmim w={load}e-6 l={load}e-6
XCload_m outm vss cap_cmim w={other}e-6 l={other}e-6
.ends bb_network
"""


def network(load=66, other=None, cin=45, cin_other=None):
    return NETWORK.format(load=load, other=load if other is None else other, cin=cin,
                          cin_other=cin if cin_other is None else cin_other)


def test_the_network_plan_follows_the_load(tmp_path):
    path = tmp_path / "network.spice"
    path.write_text(network(load=66))
    plan = bb_network.read_plan(path)
    assert (plan.width, plan.height) == (pytest.approx(186.3), pytest.approx(113.7))
    path.write_text(network(load=74))
    plan = bb_network.read_plan(path)
    assert plan.height == pytest.approx(121.7)
    assert plan.feedback_at[1] + plan.feedback_side == pytest.approx(plan.height - bb_network.TOP_MARGIN)


def test_the_network_plan_puts_cin_on_cload_beside_cf(tmp_path):
    path = tmp_path / "network.spice"
    path.write_text(network(load=66, cin=45))
    plan = bb_network.read_plan(path)
    assert plan.input_at[1] == pytest.approx(plan.load_at[1] + plan.load_side + bb_network.CIN_GAP)
    assert plan.input_at[0] + plan.input_side + bb_network.CIN_CF_GAP <= plan.feedback_at[0] + 1e-9
    assert plan.input_at[1] + plan.input_side <= plan.height - bb_network.TOP_MARGIN + 1e-9
    assert plan.load_at[0] + plan.load_side == pytest.approx(plan.feedback_at[0] + plan.feedback_side)


def test_the_network_plan_refuses_unequal_loads(tmp_path):
    path = tmp_path / "network.spice"
    path.write_text(network(load=66, other=60))
    with pytest.raises(bb_network.LayoutError, match="differ in size"):
        bb_network.read_plan(path)
    with pytest.raises(bb_network.LayoutError, match="is missing"):
        bb_network.read_plan(tmp_path / "none.spice")


BAD_CIN_PAIRS = [
    (network(cin=45, cin_other=40), "XCin_p and XCin_m differ in size"),
    (network().replace("XCin_m im vss cap_cmim w=45e-6 l=45e-6\n", ""), "lacks XCin_m"),
    (network().replace("XCin_p ip vss cap_cmim w=45e-6", "XCin_p ip vss cap_cmim w=45u"),
     "XCin_p gives no w and l in metres"),
    (network().replace("l=45e-6\nXCin_m", "l=40e-6\nXCin_m"), "not square"),
    (network().replace("XCload_p", "XCin_p ip vss cap_cmim w=45e-6 l=45e-6\nXCload_p"), "XCin_p twice"),
]


@pytest.mark.parametrize("text, message", BAD_CIN_PAIRS)
def test_the_network_plan_refuses_a_bad_cin_pair(tmp_path, text, message):
    path = tmp_path / "network.spice"
    path.write_text(text)
    with pytest.raises(bb_network.LayoutError, match=message):
        bb_network.read_plan(path)


def test_the_wrappers_resistors_are_those_of_the_drawn_top(tmp_path):
    # The leaves' GDS come from make layout, which make test runs first.
    _, canvas = bb_channel.build(tmp_path / "bb_channel.gds", tmp_path / "bb_channel.lef")
    _, body = subcircuits((ROOT / "benches" / "bb_channel_wires.spice").read_text())["bb_channel"]
    resistors = {element(line)[0].lower(): float(element(line)[3]["value"]) for line in body if line[0] in "Rr"}
    drawn = {"rstrap_1": "strap_1", "rstrap_2": "strap_2", "rwire_op": "outp", "rwire_om": "outm"}
    for resistor, path in drawn.items():
        assert resistors[resistor] == pytest.approx(canvas.paths[path][1], abs=0.05), resistor
