"""Known-answer tests of the output load, the bandwidth and the stage-2 count."""

import copy
import dataclasses
import math

import numpy as np
import pytest

from sizing import SizingError, procedure
from sizing.model import frequency_grid, loop_figures
from sizing.netlist import Stage
from sizing.predict import bandwidth
from sizing.stages import Surroundings, channel_cm_network, dm_network, input_load, output_load
from sizing_support import approx, synthetic_corner

AROUND = Surroundings(1e3, 1e-12, 20e-15, 10e-15, 10e-15)
GRID = frequency_grid(1e3, 1e10, 40)
STAGE1 = {"i1": 16, "i1b": 16, "i6": 16, "i6b": 16, "i2": 3, "i2b": 3, "i3": 2, "i4": 2, "i5": 2, "i7": 5}
STAGE2 = {"i1": 8, "i1b": 8, "i6": 8, "i6b": 8, "i2": 2, "i2b": 2, "i3": 2, "i4": 1, "i5": 1, "i7": 2}

# the synthetic unit: G 20 uS, Go 1 uS, Cin 2 fF, Cout 1.5 fF and no Miller capacitance
G, GO, CIN, COUT = 20e-6, 1e-6, 2e-15, 1.5e-15


def stage(counts, gain_units=None):
    if gain_units:
        counts = dict(counts, i1=gain_units, i1b=gain_units, i6=gain_units, i6b=gain_units)
    return Stage("synthetic", {position: [1] * units for position, units in counts.items()})


def hand_dm_loop(frequency, load_c, corner, stage2_units=8, input_c=0.0):
    """The differential loop of the half circuit: stage 1 into its next stage, stage 2 into its own output
    with the load and the network, and the network's share back to the input, which input_c loads."""
    s = 2j * np.pi * np.asarray(frequency, float)
    n1, n2 = STAGE1["i1"], stage2_units
    first = 2 * n1 * GO + s * (2 * n1 * COUT + STAGE1["i2b"] * CIN + n2 * CIN + AROUND.between_c)
    second = 2 * n2 * GO + s * (2 * n2 * COUT + STAGE2["i2b"] * CIN)
    feedback = 1 / corner.r_f + s * corner.c_f
    source = 1 / (corner.r_in + AROUND.source_r / 2) + s * (AROUND.input_wire_c + input_c + n1 * CIN)
    network = s * (AROUND.load_c + AROUND.output_wire_c + load_c) + feedback * source / (feedback + source)
    return n1 * G * n2 * G * feedback / (feedback + source) / (first * (second + network))


def test_load_moves_the_differential_margin_by_the_hand_amount():
    corner = synthetic_corner()
    loaded = dataclasses.replace(AROUND, load_width=40e-6, load_length=40e-6)

    # 1.5 fF/um2 over 1600 um2 and 0.04 fF/um over 160 um of edge
    assert output_load(corner, loaded) - output_load(corner, AROUND) == approx(2406.4e-15)
    margins = {}
    for name, around, load_c in (("bare", AROUND, 0.0), ("loaded", loaded, 2406.4e-15)):
        model = dm_network(stage(STAGE1), stage(STAGE2), corner, around).loop_gain(GRID, "z", "w")
        hand = hand_dm_loop(GRID, load_c, corner)
        below = GRID <= 1e9
        assert np.max(np.abs(model[below] / hand[below] - 1)) < 1e-3
        margins[name] = (loop_figures(GRID, model).margin_deg, loop_figures(GRID, hand).margin_deg)
    print(f"margins (model, hand): {margins}")
    assert margins["bare"][0] == approx(margins["bare"][1], abs=0.05)
    assert margins["loaded"][0] == approx(margins["loaded"][1], abs=0.05)

    # the output pole falls from about 3.5 to 1 MHz, which buys more than 20 degrees
    assert margins["loaded"][0] - margins["bare"][0] == approx(margins["loaded"][1] - margins["bare"][1], abs=0.1)
    assert margins["loaded"][0] - margins["bare"][0] > 20


# 1.5 fF/um2 over 2025 um2 and 0.04 fF/um over 180 um of edge
INPUT_C = 3044.7e-15


def test_input_capacitors_move_the_input_pole_by_the_hand_amount():
    corner = synthetic_corner()
    shunted = dataclasses.replace(AROUND, input_width=45e-6, input_length=45e-6)
    assert input_load(corner, shunted) - input_load(corner, AROUND) == approx(INPUT_C)

    # the input node divides the output through Rf and Cf against Rin', its wire, I1's gates and the pair
    feedback_g, source_g = 1 / corner.r_f, 1 / (corner.r_in + AROUND.source_r / 2)
    bare_c = AROUND.input_wire_c + STAGE1["i1"] * CIN
    poles = {}
    for name, around, input_c in (("bare", AROUND, 0.0), ("shunted", shunted, INPUT_C)):
        network = dm_network(stage(STAGE1), stage(STAGE2), corner, around)
        divided = np.array([(lambda node: node["x"] / node["w"])(network.solve(f, {"w": 1.0})) for f in GRID])
        s = 2j * np.pi * GRID
        hand = (feedback_g + s * corner.c_f) / (feedback_g + source_g + s * (corner.c_f + bare_c + input_c))
        assert np.max(np.abs(divided / hand - 1)) < 1e-6
        poles[name] = (feedback_g + source_g) / (2 * math.pi * (corner.c_f + bare_c + input_c))
    print(f"input pole {poles['bare'] / 1e6:.3f} MHz bare, {poles['shunted'] / 1e6:.3f} MHz with the pair")
    assert poles["bare"] / poles["shunted"] == approx((corner.c_f + bare_c + INPUT_C) / (corner.c_f + bare_c))
    assert 2.8e6 < poles["bare"] < 3.0e6 and 0.95e6 < poles["shunted"] < 1.05e6

    # the whole differential loop follows the hand loop with the pair on its input
    model = dm_network(stage(STAGE1), stage(STAGE2), corner, shunted).loop_gain(GRID, "z", "w")
    hand = hand_dm_loop(GRID, 0.0, corner, input_c=INPUT_C)
    below = GRID <= 1e9
    assert np.max(np.abs(model[below] / hand[below] - 1)) < 1e-3
    assert loop_figures(GRID, model).margin_deg == approx(loop_figures(GRID, hand).margin_deg, abs=0.05)


@pytest.mark.parametrize("pair, node, each", [("load", "w", 2406.4e-15), ("input", "x", INPUT_C)])
def test_capacitor_pair_sits_on_both_sides_of_the_cm_half_circuit(pair, node, each):
    corner = synthetic_corner()
    side = 40e-6 if pair == "load" else 45e-6
    loaded = dataclasses.replace(AROUND, **{f"{pair}_width": side, f"{pair}_length": side})
    for broken in ("cm1", "cm2", "outer"):
        bare = channel_cm_network(stage(STAGE1), stage(STAGE2), corner, AROUND, broken)[0]
        heavy = channel_cm_network(stage(STAGE1), stage(STAGE2), corner, loaded, broken)[0]
        difference = heavy.c - bare.c
        index = bare.index[node]
        assert difference[index, index] == approx(2 * each)
        difference[index, index] = 0
        assert np.all(difference == 0) and np.all(heavy.g == bare.g)


def weak_corner(scale=0.025):
    corner = synthetic_corner()
    for cell in corner.cells.values():
        cell.g *= scale
        cell.go *= scale
        cell.current *= scale
    return corner


def strong_corner():
    corner = synthetic_corner()
    for cell in corner.cells.values():
        cell.g *= 1e3
    return corner


def test_bandwidth_of_a_strong_ota_is_the_feedback_pole():
    # Rf 100 kOhm and Cf 1.59 pF put the pole at 1.001 MHz, and 3 dB under the gain at 10 kHz lies just below it
    corner = strong_corner()
    pole = 1 / (2 * math.pi * corner.r_f * corner.c_f)
    expected = pole * math.sqrt((1 + (1e4 / pole) ** 2) / 10 ** -0.3 - 1)
    found = bandwidth(stage(STAGE1), stage(STAGE2), corner, AROUND)
    print(f"bandwidth {found / 1e6:.4f} MHz, RC pole {pole / 1e6:.4f} MHz")
    assert found == approx(expected, rel=2e-3)

    # 5.4 pF slows a stage 2 of 2 uS units by a quarter and leaves a strong one alone
    loaded = dataclasses.replace(AROUND, load_width=60e-6, load_length=60e-6)
    assert bandwidth(stage(STAGE1), stage(STAGE2), corner, loaded) == approx(found, rel=2e-3)
    weak = weak_corner(0.1)
    slowed = bandwidth(stage(STAGE1), stage(STAGE2), weak, loaded) / bandwidth(stage(STAGE1), stage(STAGE2), weak, AROUND)
    assert 0.6 < slowed < 0.8


def hand_gain_db(corner, units, scale=0.025):
    """The closed-loop gain with the source's current forward through Rf: G0 / (1 + (1 + G0) / A0')."""
    first = STAGE1["i1"] * G / (2 * STAGE1["i1"] * GO)
    r_in = corner.r_in + AROUND.source_r / 2
    effective = (first * units * G * scale - 1 / corner.r_f) / (2 * units * GO * scale + 1 / corner.r_f)
    if effective <= 0:
        return -math.inf
    ideal = corner.r_f / r_in
    return 20 * math.log10(ideal / (1 + (1 + ideal) / effective))


def test_stage2_takes_the_fewest_units_that_keep_the_gain_target(monkeypatch):
    corner = weak_corner()
    monkeypatch.setattr(procedure, "NOISE_LIMIT", 1.0)
    monkeypatch.setattr(procedure, "POWER_CEILING", 1.0)

    # a stage 2 of 0.5 uS units reaches 4.4 dB only at some tens of units
    gains = {units: hand_gain_db(corner, units) for units in range(1, 65)}
    expected = min(units for units, gain in gains.items() if gain >= 4.4)
    print(f"hand: {expected} units give {gains[expected]:.3f} dB, {expected - 1} give {gains[expected - 1]:.3f} dB")
    assert 10 < expected < 60
    units, chosen = procedure.stage2_units(stage(STAGE1), stage(STAGE2), [corner], AROUND)
    assert units == expected and chosen.units("i1") == expected and chosen.units("i6b") == expected

    # a stage 2 of inv_4 cells takes whole cells, and keeps its own instances at its own count
    cells = -(-expected // 4)
    fours = Stage("fours", {position: ([4] * cells if position in ("i1", "i1b", "i6", "i6b") else [1] * count)
                            for position, count in STAGE2.items()})
    assert procedure.stage2_units(stage(STAGE1), fours, [corner], AROUND)[1] is fours
    fewer = Stage("fewer", dict(fours.positions, i1=[4] * (cells + 3), i1b=[4] * (cells + 3), i6=[4] * (cells + 3),
                                i6b=[4] * (cells + 3)))
    units, chosen = procedure.stage2_units(stage(STAGE1), fewer, [corner], AROUND)
    assert units == 4 * cells and chosen.positions["i1"] == [4] * cells

    # a crossing holds 4.2 dB, so a corner with less gain per unit asks for more units there
    weaker = weak_corner(0.015)
    crossing = {units: hand_gain_db(weaker, units, 0.015) for units in range(1, 65)}
    needed = min(units for units, gain in crossing.items() if gain >= 4.2)
    print(f"hand at the crossing: {needed} units give {crossing[needed]:.3f} dB")
    assert needed > expected
    assert procedure.stage2_units(stage(STAGE1), stage(STAGE2), [corner], AROUND, [weaker])[0] == needed

    # the gain margin moves the count
    monkeypatch.setattr(procedure, "GAIN_MARGIN_DB", 0.0)
    assert procedure.stage2_units(stage(STAGE1), stage(STAGE2), [corner], AROUND)[0] == \
        min(units for units, gain in gains.items() if gain >= 4.0)

    # 10 nW a unit over 91 fixed units and 4 N gain units, with bb_vref's 4 uW, draw 3% over the count and pass
    # a ceiling of 6.18 uW at 28 units
    monkeypatch.setattr(procedure, "POWER_CEILING", 6e-6 * 1.03)
    with pytest.raises(SizingError, match="reaches 6.18 uW at synthetic with 28 units"):
        procedure.stage2_units(stage(STAGE1), stage(STAGE2), [corner], AROUND)


def test_load_floor_is_the_smallest_side_with_the_margin(monkeypatch):
    corner = synthetic_corner()
    monkeypatch.setattr(procedure, "BANDWIDTH_LIMIT", 0.0)

    # the hand margin at each side, with the load's area and edge terms
    def hand_margin(side):
        load_c = corner.cmim(side * 1e-6, side * 1e-6)
        return loop_figures(GRID, hand_dm_loop(GRID, load_c, corner)).margin_deg

    margins = {side: hand_margin(side) for side in procedure.LOAD_SIDES_UM}
    expected = min(side for side, margin in margins.items() if margin >= procedure.MARGIN_DEG)
    print(f"hand floor {expected} um: {margins[expected]:.2f} degrees, one less {margins[expected - 1]:.2f}")
    assert procedure.LOAD_SIDES_UM[0] < expected < procedure.LOAD_SIDES_UM[-1]
    assert abs(margins[expected] - procedure.MARGIN_DEG) > 0.1 and abs(margins[expected - 1] - procedure.MARGIN_DEG) > 0.1
    floor, ceiling = procedure.load_bounds(stage(STAGE1), stage(STAGE2), [corner], AROUND)
    assert floor == approx(expected * 1e-6) and ceiling == approx(procedure.LOAD_SIDES_UM[-1] * 1e-6)

    # a bandwidth limit between two sides puts the ceiling under it
    sides = {side: bandwidth(stage(STAGE1), stage(STAGE2), corner, procedure.with_load(AROUND, side * 1e-6))
             for side in (40, 41)}
    monkeypatch.setattr(procedure, "BANDWIDTH_LIMIT", (sides[40] + sides[41]) / 2)
    assert procedure.load_bounds(stage(STAGE1), stage(STAGE2), [corner], AROUND)[1] == approx(40e-6)


def test_skewed_corners_span_the_supply_and_temperature_ends():
    from sizing.bench import skewed_corners
    corners = [{"name": "tt", "process": "tt", "vdd": 0.8, "temp": 27},
               {"name": "slow", "process": "ss", "vdd": 0.72, "temp": 0},
               {"name": "fast", "process": "ff", "vdd": 0.88, "temp": 85}]
    found = skewed_corners(corners)
    assert [corner["name"] for corner in found] == ["sf_072v_0c", "sf_072v_85c", "sf_088v_0c", "sf_088v_85c",
                                                   "fs_072v_0c", "fs_072v_85c", "fs_088v_0c", "fs_088v_85c"]
    assert found[5] == {"name": "fs_072v_85c", "process": "fs", "vdd": 0.72, "temp": 85}
    assert all("res" not in corner for corner in found)
    assert copy.deepcopy(found) == skewed_corners(list(reversed(corners)))
