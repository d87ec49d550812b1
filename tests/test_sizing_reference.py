"""Known-answer tests of the I7 count that holds a stage's own CM."""

import copy

import numpy as np
import pytest

from sizing import procedure
from sizing.model import Network, beta_for_bias
from sizing.netlist import Stage
from sizing.stages import cells_of, own_errors
from sizing_support import approx, hand_error, hand_reference, synthetic_corner

COUNTS = {"i1": 8, "i1b": 8, "i6": 8, "i6b": 8, "i2": 3, "i2b": 3, "i3": 2, "i4": 2, "i5": 2, "i7": 1}


def stage(counts=COUNTS, strengths=None):
    strengths = strengths or {}
    return Stage("synthetic", {position: [strengths.get(position, 1)] * (units // strengths.get(position, 1))
                               for position, units in counts.items()})


def nodal_error(trial, corner, n7):
    """The same error from the node equations, solved as a network with I7 of n7 inv_1 units."""
    cell = {position: cells_of(trial, corner, position) for position in trial.positions}
    unit = corner.cells[1]
    network = Network(["o", "c", "f"])
    network.inverter("f", "o", (cell["i6"] + cell["i6b"]).g)
    network.shunt("o", (cell["i1"] + cell["i1b"] + cell["i6"] + cell["i6b"]).go)
    network.inverter("o", "c", (cell["i2"] + cell["i2b"]).g)
    network.shunt("c", (cell["i2"] + cell["i2b"]).go + cell["i3"].g + cell["i3"].go)
    network.inverter("c", "f", cell["i4"].g)
    network.shunt("f", cell["i4"].go + cell["i5"].g + cell["i5"].go + n7 * unit.go)
    offset = corner.vref - corner.trip
    levels = network.dc_solve({"o": -(cell["i1"] + cell["i1b"]).g * offset, "f": -n7 * unit.g * offset})
    return (levels["o"] - offset) / corner.vref * 100


def test_own_error_matches_the_hand_formula_and_the_nodes():
    corner = synthetic_corner()
    sevens = np.arange(1, 17)
    found = own_errors(stage(), corner, sevens)
    print(f"own error by I7 count, %: {np.round(found, 3)}")
    assert found == approx([hand_error(corner, 3, 2, 2, 2, n7) for n7 in sevens], rel=1e-9)

    # gain positions of inv_4 and an estimator of inv_2 change nothing for the nodes
    mixed = stage(strengths={"i1": 4, "i1b": 4, "i6": 4, "i6b": 4, "i3": 2, "i4": 2})
    assert own_errors(mixed, corner, sevens) == approx([nodal_error(mixed, corner, n7) for n7 in sevens], rel=1e-9)

    # with the trip point 10 mV over vref, a stage with one I7 unit sits far over vref and one of 16 under it
    assert found[0] > 1.0 and found[-1] < -1.0
    assert np.all(np.diff(found) < 0)


def test_error_follows_the_trip_point_in_either_sign():
    corner = synthetic_corner()
    mirrored = copy.deepcopy(corner)
    mirrored.trip = 2 * corner.vref - corner.trip
    sevens = np.arange(1, 17)
    assert own_errors(stage(), mirrored, sevens) == approx(-own_errors(stage(), corner, sevens), rel=1e-9)
    level = copy.deepcopy(corner)
    level.trip = corner.vref
    assert np.all(own_errors(stage(), level, sevens) == 0)


def test_reference_count_brackets_the_zero_and_beats_equation_10():
    corner = synthetic_corner()
    count, levels = procedure.choose_reference(stage(), [corner])
    expected = hand_reference([corner], 3, 2, 2, 2)
    errors = {n7: hand_error(corner, 3, 2, 2, 2, n7) for n7 in (count - 1, count, count + 1)}
    print(f"I7 {count}: errors {errors}")
    assert count == expected == 8
    assert levels == {corner.name: approx(errors[count], rel=1e-9)}
    assert errors[count - 1] > 0 > errors[count + 1]
    assert abs(errors[count]) < min(abs(errors[count - 1]), abs(errors[count + 1]))

    # equation 10 makes the reference gain 1 and leaves about one unit of beta rho short of the zero
    rounded = max(1, round(beta_for_bias(corner.gain, 1.5) * 2))
    assert rounded == 5
    assert abs(hand_error(corner, 3, 2, 2, 2, rounded)) > 5 * abs(errors[count])


def test_worst_corner_of_the_levels_decides_in_either_order():
    # the trip point moves with the corner; the count that holds both is the one whose worst error is least
    high, low = synthetic_corner(), synthetic_corner()
    high.name, low.name = "high", "low"
    high.trip, low.trip = 0.43, 0.39
    low.cells = copy.deepcopy(low.cells)
    for cell in low.cells.values():
        cell.go *= 4
    counts = {name: procedure.choose_reference(stage(), [corner])[0] for name, corner in (("high", high), ("low", low))}
    print(f"I7 alone: {counts}")
    assert counts["high"] != counts["low"]
    expected = hand_reference([high, low], 3, 2, 2, 2)
    for corners in ([high, low], [low, high]):
        count, levels = procedure.choose_reference(stage(), corners)
        assert count == expected
        assert set(levels) == {"high", "low"}
    worst = {n7: max(abs(hand_error(corner, 3, 2, 2, 2, n7)) for corner in (high, low)) for n7 in range(1, 17)}
    assert worst[expected] == min(worst.values())


def test_trial_carries_its_own_levels():
    corner = synthetic_corner()
    trial = procedure._trial(stage(), [corner], 3, 2, 2, 2)
    assert trial.units("i7") == 8
    assert trial.levels == {"synthetic": approx(hand_error(corner, 3, 2, 2, 2, 8), rel=1e-9)}

    # the count stops at the ratio limit of I7 over I5
    count, _ = procedure.choose_reference(stage({**COUNTS, "i2": 16, "i2b": 16, "i3": 1, "i4": 16, "i5": 1}), [corner])
    assert count <= procedure.RATIO_MAX
    with pytest.raises(TypeError):
        procedure._trial(stage(), corner, 3, 2, 2, 2)
