"""Known-answer tests of the output CM spread under mismatch and the estimator multiples."""

import dataclasses
import math

import numpy as np
import pytest

from sizing import procedure
from sizing.netlist import Stage
from sizing.predict import cm_sigma
from sizing.stages import DC_NODES, Surroundings, dc_first, dc_second, position_sigma
from sizing_support import approx, synthetic_corner

AROUND = Surroundings(1e3, 1e-12, 20e-15, 10e-15, 10e-15)
STAGE1 = {"i1": 16, "i1b": 16, "i6": 16, "i6b": 16, "i2": 3, "i2b": 3, "i3": 2, "i4": 2, "i5": 2, "i7": 5}
STAGE2 = {"i1": 8, "i1b": 8, "i6": 8, "i6b": 8, "i2": 2, "i2b": 2, "i3": 2, "i4": 1, "i5": 1, "i7": 2}

# 7 mV of area sigma a unit and 1 mV drawn once an instance
AREA, INSTANCE = 7e-3 ** 2, 1e-3 ** 2


def stage(counts):
    return Stage("synthetic", {position: [1] * units for position, units in counts.items()})


def output_level(first, second, corner, second_corner=None):
    g1, r1 = dc_first(first, corner, AROUND)
    g2, r2 = dc_second(second, second_corner or corner)
    return np.linalg.solve(g1 + g2, r1 + r2)[DC_NODES.index("2o")]


def test_reference_share_is_the_output_step_of_a_reference_shift():
    # a trip shift of I7 acts as vref moved on I7's gates alone, so stage 2's reference gain gives its share
    corner = synthetic_corner()
    first, second = stage(STAGE1), stage(STAGE2)
    shifted = dataclasses.replace(corner, vref=corner.vref + 1e-3)
    gain = (output_level(first, second, corner, shifted) - output_level(first, second, corner)) / 1e-3
    _, shares = cm_sigma(first, second, corner, AROUND, AREA, INSTANCE)
    expected = abs(gain) * position_sigma([1, 1], AREA, INSTANCE) / corner.vref * 100
    print(f"stage-2 reference gain {gain:.4f}, I7 share {shares['s2_i7']:.4f}% against {expected:.4f}%")
    assert 0.5 < abs(gain) < 2.0
    assert shares["s2_i7"] == approx(expected, rel=1e-6)


def test_doubling_a_stage_estimator_divides_its_shares_by_the_root_of_two():
    # Every conductance on cm and feed doubles with I2, I3, I4, I5 and I7, so an injection there moves the
    # output half as much while the spread of its current grows by the root of two.
    corner = synthetic_corner()
    first = stage(STAGE1)
    single = stage(STAGE2)
    double = procedure.multiplied(single, 2)
    assert [double.units(position) for position in procedure.ESTIMATOR_POSITIONS] == [4, 4, 4, 2, 2, 4]
    _, once = cm_sigma(first, single, corner, AROUND, AREA, 0.0)
    _, twice = cm_sigma(first, double, corner, AROUND, AREA, 0.0)
    for position in procedure.ESTIMATOR_POSITIONS:
        assert twice[f"s2_{position}"] == approx(once[f"s2_{position}"] / math.sqrt(2), rel=1e-9)

    # the total is the root sum of the shares, and stage 1's shares barely move
    total, shares = cm_sigma(first, double, corner, AROUND, AREA, 0.0)
    assert total == approx(math.sqrt(sum(value ** 2 for value in shares.values())))
    assert twice["s1_i7"] == approx(once["s1_i7"], rel=0.05)


def test_mismatch_figure_adds_the_level_to_the_scaled_sigmas(monkeypatch):
    corner = synthetic_corner()
    first, second = stage(STAGE1), stage(STAGE2)
    sigma, _ = cm_sigma(first, second, corner, AROUND, AREA, INSTANCE)
    level = abs(procedure.common_mode_error(first, second, corner, AROUND)["cm_err_pct"])
    monkeypatch.setattr(procedure, "CM_SIGMA_SCALE", 1.5)
    found = procedure.mismatch_figure(first, second, corner, AROUND, (AREA, INSTANCE))
    assert found == approx(level + 4 * 1.5 * sigma)


def test_estimator_multiples():
    multiple = Stage("two", {**{position: [1] * units for position, units in STAGE1.items()},
                             "i2": [1] * 10, "i2b": [1] * 10, "i3": [1] * 4, "i4": [1] * 4, "i5": [1] * 4,
                             "i7": [1] * 22})
    assert procedure.estimator_multiple(multiple) == 2
    pair = procedure.divided(multiple, 2)
    assert [pair.units(position) for position in procedure.ESTIMATOR_POSITIONS] == [5, 5, 2, 2, 2, 11]
    assert pair.units("i1") == 16
    assert procedure.estimator_multiple(stage(STAGE1)) == 1
    assert procedure.multiplied(pair, 2).positions == multiple.positions


def test_crossing_corners_cross_supply_and_passives():
    from sizing.bench import crossing_corners
    corners = [{"name": "tt", "process": "tt", "vdd": 0.8, "temp": 27},
               {"name": "slow", "process": "ss", "vdd": 0.72, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
               {"name": "fast", "process": "ff", "vdd": 0.88, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"}]
    found = crossing_corners(corners)
    assert [corner["name"] for corner in found] == ["ss_088v_0c_wcs", "ss_072v_0c_bcs", "ff_072v_85c_bcs",
                                                   "ff_088v_85c_wcs"]
    assert found[1] == {"name": "ss_072v_0c_bcs", "process": "ss", "vdd": 0.72, "temp": 0, "res": "bcs",
                        "cap": "bcs", "hbt": "wcs"}
    assert found[3]["res"] == "wcs" and found[3]["hbt"] == "bcs" and found[3]["vdd"] == 0.88
    assert crossing_corners(list(reversed(corners))) == found[2:] + found[:2]

    # a slow corner with no fast one to cross with fails
    from sizing import SizingError
    with pytest.raises(SizingError, match="no opposite process corner"):
        crossing_corners(corners[:2])


def test_stage1_sizes_run_from_the_ceiling_or_the_noise_aim_downward(monkeypatch):
    corner = synthetic_corner()
    first = Stage("one", {**{position: [1] * units for position, units in STAGE1.items()},
                          **{position: [4] * 4 for position in ("i1", "i1b", "i6", "i6b")}})
    second = stage(STAGE2)

    # with a ceiling between two sizes, the sizes start at the larger one that fits
    powers = {count: procedure.drawn_power(procedure.with_gain_units(first, [4] * count), second, corner)
              for count in range(4, 12)}
    monkeypatch.setattr(procedure, "POWER_CEILING", (powers[8] + powers[9]) / 2)
    monkeypatch.setattr(procedure, "STRETCH_NOISE_AIM", 0.0)
    assert procedure.stage1_counts(first, second, [corner], AROUND) == [8, 7, 6, 5, 4]

    # an aim that a smaller size reaches starts there
    noises = {count: procedure.noise_density(procedure.with_gain_units(first, [4] * count), second, corner, AROUND)
              for count in range(4, 9)}
    print(f"noise by size: {noises}")
    assert noises[6] < noises[5]
    monkeypatch.setattr(procedure, "STRETCH_NOISE_AIM", (noises[5] + noises[6]) / 2)
    assert procedure.stage1_counts(first, second, [corner], AROUND) == [6, 5, 4]


def test_a_netlist_off_the_budget_sizes_is_not_kept():
    corner = synthetic_corner()
    first, second = stage(STAGE1), stage(STAGE2)
    notes = []
    assert not procedure.keeps_netlist(first, second, [corner], [], AROUND, (AREA, INSTANCE), [17, 16],
                                       second.units("i1"), notes)
    assert "not the budget's (17 cells" in notes[-1]
    assert not procedure.keeps_netlist(first, second, [corner], [], AROUND, (AREA, INSTANCE), [16],
                                       second.units("i1") + 4, notes)
    assert "stage-2 units) are not the budget's" in notes[-1]

    # a netlist at the budget's sizes whose load lies outside the floor and ceiling is not kept either
    assert not procedure.keeps_netlist(first, second, [corner], [], AROUND, (AREA, INSTANCE), [16],
                                       second.units("i1"), notes)
    assert "load lies outside" in notes[-1]
