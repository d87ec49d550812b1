"""Known-answer tests of the core layout script."""

import re
from pathlib import Path

import gdstk
import pytest

from layout import bb_ota, picture

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
PORTS = {"y": ["y", "a", "vdd", "vss"]}
KIT_PORTS = {f"sg13g2_inv_{strength}": PORTS["y"] for strength in (1, 2, 4)}
WIDTHS = {"sg13g2_inv_1": 1.44, "sg13g2_inv_2": 1.92, "sg13g2_inv_4": 2.88}


def small_core(text=None):
    text = text if text is not None else (CASES / "layout_core.spice").read_text()
    subckts = bb_ota.read_subcircuits([("layout_core.spice", text)])
    return bb_ota.core_instances(subckts, KIT_PORTS)


def short_names(row):
    return [instance.name.split("/")[1] for instance in row.cells]


def test_pairs_alternate_in_each_row_and_swap_between_rows():
    ports, stages = small_core()
    rows = bb_ota.plan_rows(stages, WIDTHS)
    assert [(row.stage, row.kind) for row in rows] == [
        ("Xstage1", "i1/i1b"), ("Xstage1", "i1/i1b"), ("Xstage1", "i6/i6b"), ("Xstage2", "i1/i1b"),
        ("Xstage2", "i1/i1b"), ("Xstage1", "estimator"), ("Xstage2", "estimator"), ("Xstage2", "i6/i6b")]
    assert short_names(rows[0]) == ["XDUM_0", "XI1_0", "XI1B_0", "XI1_1", "XI1B_1", "XI1_2", "XI1B_2",
                                    "XI1_3", "XI1B_3", "XI1_4", "XI1B_4", "XDUM_1"]
    assert short_names(rows[1])[1:3] == ["XI1B_5", "XI1_5"]
    assert short_names(rows[2]) == ["XDUM_4", "XI6_0", "XI6B_0", "XI6_1", "XI6B_1", "XI6_2", "XI6B_2", "XDUM_5"]
    assert short_names(rows[5]) == ["XI2_0", "XI2B_0", "XI2_1", "XI2B_1", "XI3_0", "XI4_0", "XI5_0", "XI7_0"]


def test_pins_land_on_the_core_nets():
    ports, stages = small_core()
    first, second = stages.values()
    by_name = {instance.name: instance for instance in first + second}
    assert by_name["Xstage1/XI1_0"].pins == {"y": "o1m", "a": "ip", "vdd": "vdd", "vss": "vss"}
    assert by_name["Xstage2/XI1B_3"].pins == {"y": "op", "a": "o1m", "vdd": "vdd", "vss": "vss"}
    assert by_name["Xstage2/XI7_0"].pins["y"] == "feed2"
    assert ports[:4] == ["ip", "im", "op", "om"]


def test_each_inverter_keeps_its_input_and_output_in_one_half():
    ports, stages = small_core()
    halves = bb_ota.half_circuits(stages)
    assert halves.partner == {"o1m": "o1p", "o1p": "o1m", "ip": "im", "im": "ip", "om": "op", "op": "om"}
    assert {net for net, side in halves.side.items() if side == 0} == {"o1m", "ip", "op"}
    assert {net for net, side in halves.side.items() if side == 1} == {"o1p", "im", "om"}


def test_crossed_pairs_cannot_be_split():
    def inverter(name, position, a, y):
        return bb_ota.Instance(name, "sg13g2_inv_4", {"y": y, "a": a}, position)
    stages = {"Xstage1": [inverter("XI1_0", "i1", "ip", "om"), inverter("XI1B_0", "i1b", "im", "op"),
                          inverter("XI6_0", "i6", "im", "om"), inverter("XI6B_0", "i6b", "ip", "op")]}
    with pytest.raises(bb_ota.LayoutError, match="cannot be split into two halves"):
        bb_ota.half_circuits(stages)


def test_partners_take_tracks_far_apart():
    ports, stages = small_core()
    halves = bb_ota.half_circuits(stages)
    rows = bb_ota.plan_rows(stages, WIDTHS)
    plans = [bb_ota.assign_tracks(row, halves, ports) for row in rows]
    assert plans[0] == {"o1m": 0.5, "o1p": 3.28, "ip": 1.46, "im": 2.32}
    assert plans[2] == {"o1m": 0.5, "o1p": 3.28, "g6_1": 1.46}
    assert plans[3] == {"o1m": 0.5, "o1p": 3.28, "op": 1.46, "om": 2.32}
    assert plans[5] == {"o1p": 3.28, "o1m": 0.5, "cm1": 1.46, "feed1": 2.32, "vref": 0.98}
    assert plans[6]["op"] == 0.5 and plans[6]["om"] == 3.28


def test_neighbours_share_a_rail_track():
    ports, stages = small_core()
    halves = bb_ota.half_circuits(stages)
    rows = bb_ota.plan_rows(stages, WIDTHS)
    plans = bb_ota.share_rails([bb_ota.assign_tracks(row, halves, ports) for row in rows], halves)
    height = bb_ota.ROW_HEIGHT
    assert [plan.get("o1p") for plan in plans] == [height, height, height, height, height, height, None, None]
    assert [plan.get("o1m") for plan in plans] == [0.5, 0.0, 0.0, 0.0, 0.0, 0.5, None, None]
    assert plans[6]["op"] == 0.5 and plans[7]["op"] == 0.5
    assert plans[6]["om"] == height and plans[7]["om"] == height


def test_via_spot_on_a_comb():
    finger = gdstk.rectangle((0.0, 0.0), (0.26, 3.0))
    bar = gdstk.rectangle((0.0, 1.5), (2.0, 1.9))
    comb = gdstk.boolean(finger, bar, "or")[0]
    assert bb_ota.via_spot(comb, 3.78) == (0.13, 2.855)
    assert bb_ota.via_spot(comb, 0.0) == (0.13, 0.145)
    assert bb_ota.via_spot(comb, 1.46) == (0.13, 1.46)
    assert bb_ota.via_spot(comb, 1.7) == (1.0, 1.7)
    with pytest.raises(bb_ota.LayoutError, match="no room for a Via1"):
        bb_ota.via_spot(gdstk.rectangle((0.0, 0.0), (0.2, 3.0)), 1.0)


def test_free_bands_and_landing_groups():
    assert bb_ota.free_bands(0.0, 10.0, [(5.0, 6.0), (2.0, 3.0)]) == [(0.0, 2.0), (3.0, 5.0), (6.0, 10.0)]
    assert bb_ota.free_bands(0.0, 1.0, [(-1.0, 2.0)]) == []
    assert bb_ota.landing_groups([7.9, 4.805, 7.0, 4.79, 7.4]) == [[4.79, 4.805], [7.0, 7.4], [7.9]]
    assert bb_ota.landing_groups([1.0, 1.41]) == [[1.0], [1.41]]


@pytest.mark.parametrize("old, new, says", [
    ("XI1B_9 op im vdd vss sg13g2_inv_4\n", "", "I1 has 10 instances and I1B 9"),
    ("XDUM_5 vss vdd vdd vss sg13g2_inv_4\n", "", "needs a dummy at each end"),
    ("XDUM_5 vss vdd vdd vss sg13g2_inv_4\n", "XDUM_5 vss vdd vdd vss sg13g2_inv_4\nXDUM_6 vss vdd vdd vss sg13g2_inv_4\n", "1 XDUM_ instances are left over"),
    ("XDUM_0 vss vdd", "XDUM_0 vss ip", "must have A on vdd and Y on vss"),
    ("XI4_0 feed cm", "XSPARE_0 feed cm", "names no position"),
    ("XI4_0 feed cm vdd vss sg13g2_inv_1", "Cwire_cm cm vss 5f", "no kit-cell instance"),
    ("XI5_0 feed feed vdd vss sg13g2_inv_1", "XI5_0 feed feed vdd vss nokit_inv_1", "not a cell of the kit"),
    ("XI5_0 feed feed vdd vss sg13g2_inv_1", "XI5_0 feed feed vdd vss sg13g2_inv_1 m=2", "carries parameters"),
])
def test_what_cannot_be_placed_fails(old, new, says):
    text = (CASES / "layout_core.spice").read_text()
    assert old in text
    with pytest.raises(bb_ota.LayoutError, match=says):
        ports, stages = small_core(text.replace(old, new, 1))
        bb_ota.plan_rows(stages, WIDTHS)


def test_wide_line_spaces():
    assert bb_ota.space(bb_ota.METAL1, 0.3, 5.0) == 0.18
    assert bb_ota.space(bb_ota.METAL1, 0.31, 5.0) == 0.22
    assert bb_ota.space(bb_ota.METAL1, 0.31, 0.9) == 0.18
    assert bb_ota.space(bb_ota.METAL2, 0.39, 5.0) == 0.21
    assert bb_ota.space(bb_ota.METAL2, 0.4, 1.1) == 0.24
    assert bb_ota.space(bb_ota.METAL3, 10.5, 10.5) == 0.6
    assert bb_ota.space(bb_ota.METAL3, 10.5, 9.0) == 0.24


def test_strap_spacing():
    left = ("o1p", (0.0, 0.0, 0.2, 1.0))
    bb_ota.check_straps([left, ("o1m", (0.41, 0.5, 0.61, 1.5))])
    bb_ota.check_straps([left, ("o1p", (0.1, 0.9, 0.3, 2.0))])
    with pytest.raises(bb_ota.LayoutError, match="straps of o1p .* and o1m .* are too close"):
        bb_ota.check_straps([("o1m", (0.4, 0.5, 0.6, 1.5)), left])
    with pytest.raises(bb_ota.LayoutError, match="too close"):
        bb_ota.check_straps([left, ("vss", (0.0, 1.15, 0.2, 1.6))])
    with pytest.raises(bb_ota.LayoutError, match="too close"):
        bb_ota.check_straps([left, ("o1m", (0.1, 0.9, 0.3, 2.0))])


def test_tie_reach():
    cell = gdstk.Cell("tall_inverter")
    cell.add(gdstk.rectangle((0, -0.15), (1, 0.15), layer=1, datatype=0))
    cell.add(gdstk.rectangle((-0.1, -0.2), (1.1, 0.2), layer=14, datatype=0))
    cell.add(gdstk.rectangle((-0.2, 30), (1.2, 32), layer=31, datatype=0))
    cell.add(gdstk.rectangle((0.2, 19.0), (0.8, 19.8), layer=1, datatype=0))
    bb_ota.check_ties("tall_inverter", cell)
    cell.add(gdstk.rectangle((0.2, 20.0), (0.8, 20.4), layer=1, datatype=0))
    with pytest.raises(bb_ota.LayoutError, match="20.55 um from its tie"):
        bb_ota.check_ties("tall_inverter", cell)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bb_ota, "KIT_SPICE", Path("/nokit/sg13g2_stdcell.spice"))
    with pytest.raises(bb_ota.LayoutError, match="is PDK_ROOT set"):
        bb_ota.build(tmp_path / "core.gds")


def test_drawn_core(tmp_path):
    output = tmp_path / "bb_ota.gds"
    bb_ota.build(output)
    library = gdstk.read_gds(str(output))
    top = next(cell for cell in library.cells if cell.name == "bb_ota")

    # count the placed inverters against the cell files
    text = "".join((ROOT / source).read_text() for source in bb_ota.STAGE_FILES)
    expected = {}
    for cell in re.findall(r"^X\S+ .* (sg13g2_inv_\d+)\s*(?:;.*)?$", text, re.MULTILINE | re.IGNORECASE):
        expected[cell] = expected.get(cell, 0) + 1
    placed = {}
    for reference in top.references:
        if reference.cell.name.startswith("sg13g2_inv"):
            placed[reference.cell.name] = placed.get(reference.cell.name, 0) + 1
    assert placed == expected

    # check the grid and the port labels
    for polygon in top.polygons:
        for x, y in polygon.points:
            assert abs(x / bb_ota.GRID - round(x / bb_ota.GRID)) < 1e-6
            assert abs(y / bb_ota.GRID - round(y / bb_ota.GRID)) < 1e-6
    labels = {label.text: label.origin for label in top.labels}
    assert set(labels) == {"ip", "im", "op", "om", "cm1", "cm2", "feed1", "g6_1", "feed2", "g6_2", "vref", "vdd", "vss", "o1p", "o1m"}

    # check that partners run their spines on either side of the rows
    for net, partner in (("o1m", "o1p"), ("ip", "im"), ("op", "om")):
        assert labels[net][0] < 0.0 < 40.0 < labels[partner][0]


def test_picture_of_a_small_gds(tmp_path):
    library = gdstk.Library("small")
    cell = library.new_cell("bb_ota")
    cell.add(gdstk.rectangle((0, 0), (4, 1), layer=8, datatype=0))
    cell.add(gdstk.Label("vss", (2, 0.5), layer=8, texttype=25))
    library.write_gds(str(tmp_path / "small.gds"))
    size = picture.draw(tmp_path / "small.gds", tmp_path / "small.png", dpi=40)
    assert 0 < size < picture.MAX_BYTES
    assert (tmp_path / "small.png").read_bytes()[:4] == b"\x89PNG"
    assert picture.main([str(tmp_path / "missing.gds"), str(tmp_path / "missing.png")]) == 1
