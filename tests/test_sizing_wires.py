"""Known-answer tests of the extracted wires in the half circuits and of the extracted unit cells."""

import dataclasses
import re

import numpy as np
import pytest

from sizing import SizingError
from sizing.characterize import as_extracted
from sizing.model import loop_figures
from sizing.netlist import Stage, Wires, spice_number
from sizing.stages import CM_NODES, Surroundings, cm_frame, dm_network
from sizing_support import GRID, approx, synthetic_corner

AROUND = Surroundings(1e3, 1e-12, 20e-15, 10e-15, 0.0)
STAGE1 = {"i1": 16, "i1b": 16, "i6": 16, "i6b": 16, "i2": 3, "i2b": 3, "i3": 2, "i4": 2, "i5": 2, "i7": 5}
STAGE2 = {"i1": 8, "i1b": 8, "i6": 8, "i6b": 8, "i2": 2, "i2b": 2, "i3": 2, "i4": 1, "i5": 1, "i7": 2}
C = 10e-15


def stage(counts):
    return Stage("synthetic", {position: [1] * units for position, units in counts.items()})


def with_wires(ground=None, between=None):
    return dataclasses.replace(AROUND, wires=Wires(ground or {}, between or {}))


def dm_added(wires):
    """Capacitance matrix of the differential half circuit that the wires add, on nodes x, y, z, w."""
    corner = synthetic_corner()
    bare = dm_network(stage(STAGE1), stage(STAGE2), corner, AROUND)
    wired = dm_network(stage(STAGE1), stage(STAGE2), corner, wires)
    return wired.c - bare.c


def cm_added(wires):
    """Capacitance matrix of the CM half circuit (outer break) that the wires add, by CM node name."""
    corner = synthetic_corner()
    bare = cm_frame(corner, AROUND, "outer")[0]
    wired = cm_frame(corner, wires, "outer")[0]
    return wired.c - bare.c


def entry(matrix, nodes, first, second):
    return matrix[nodes.index(first), nodes.index(second)]


DM = ["x", "y", "z", "w"]


def test_capacitor_between_the_stage_outputs_counts_twice_in_dm_and_not_in_cm():
    wires = with_wires(between={("1om", "1op"): C})
    added = dm_added(wires)
    expected = np.zeros((4, 4))
    expected[1, 1] = 2 * C
    assert added == approx(expected, abs=1e-21)
    assert np.all(cm_added(wires) == 0)

    # the same capacitor slows the differential loop like 2 C to ground would, and no more
    corner = synthetic_corner()
    as_ground = dataclasses.replace(AROUND, between_c=2 * C)
    margins = [loop_figures(GRID, dm_network(stage(STAGE1), stage(STAGE2), corner, around).loop_gain(GRID, "z", "w"))
               for around in (wires, as_ground, AROUND)]
    assert margins[0].crossover_hz == approx(margins[1].crossover_hz, rel=1e-9)
    assert margins[0].crossover_hz < margins[2].crossover_hz


def test_a_miller_pair_is_a_branch_in_both_half_circuits():
    # ip to o1m is the Miller path of I1, and im to o1p its mirror; each counts half in the half circuit
    wires = with_wires(between={("1om", "ip"): C, ("1op", "im"): 3 * C})
    added = dm_added(wires)
    assert entry(added, DM, "x", "x") == approx(2 * C) and entry(added, DM, "y", "y") == approx(2 * C)
    assert entry(added, DM, "x", "y") == approx(-2 * C) and entry(added, DM, "y", "x") == approx(-2 * C)
    cm = cm_added(wires)
    assert entry(cm, CM_NODES, "x", "1o") == approx(-4 * C) and entry(cm, CM_NODES, "1o", "1o") == approx(4 * C)


def test_a_crossed_pair_takes_the_mirror_node():
    # ip to o1p couples x to the mirror of y, so the off-diagonal term changes sign
    added = dm_added(with_wires(between={("1op", "ip"): C}))
    assert entry(added, DM, "x", "y") == approx(C / 2) and entry(added, DM, "x", "x") == approx(C / 2)

    # stage 1's om drives stage 2's ip side, so o1m to op is a branch of y and the mirror of z
    added = dm_added(with_wires(between={("1om", "2op"): C}))
    assert entry(added, DM, "y", "z") == approx(C / 2) and entry(added, DM, "z", "z") == approx(C / 2)


def test_cm_only_nets_are_ac_ground_in_dm():
    # a capacitor from g6 to an output loads the output in dm and is the Miller path of I6 in cm
    wires = with_wires(ground={"1cm": C}, between={("1g6", "1op"): C, ("1g6", "1om"): C})
    added = dm_added(wires)
    expected = np.zeros((4, 4))
    expected[1, 1] = C
    assert added == approx(expected, abs=1e-21)
    cm = cm_added(wires)
    assert entry(cm, CM_NODES, "1c", "1c") == approx(C)
    assert entry(cm, CM_NODES, "1g", "1o") == approx(-2 * C) and entry(cm, CM_NODES, "1g", "1g") == approx(2 * C)


def test_both_cm_loops_see_the_same_wires():
    wires = with_wires(ground={"vref": C, "2feed": 2 * C}, between={("1feed", "1g6"): C, ("2cm", "2feed"): C})
    corner = synthetic_corner()
    for broken in ("cm1", "cm2", "outer"):
        added = cm_frame(corner, wires, broken)[0].c - cm_frame(corner, AROUND, broken)[0].c
        assert entry(added, CM_NODES, "r", "r") == approx(C)
        assert entry(added, CM_NODES, "2f", "2f") == approx(3 * C)
        assert entry(added, CM_NODES, "1f", "1g") == approx(-C) and entry(added, CM_NODES, "2c", "2f") == approx(-C)


KIT_CELLS = """.subckt sg13g2_inv_4 Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=4.48u l=130.00n ng=4 ad=8.512e-13 as=1.187e-12 pd=6e-06 ps=8.84e-06 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=2.96u l=130.00n ng=4 ad=5.624e-13 as=7.844e-13 pd=4.48e-06 ps=6.56e-06 m=1
.ends
"""


def test_extracted_cells_split_the_fingers_and_keep_the_totals():
    text = as_extracted(KIT_CELLS, 0)
    print(text)
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 8
    for model, width, totals in (("sg13_lv_pmos", 1.12e-6, (8.512e-13, 1.187e-12, 6e-06, 8.84e-06)),
                                 ("sg13_lv_nmos", 0.74e-6, (5.624e-13, 7.844e-13, 4.48e-06, 6.56e-06))):
        fingers = [dict(word.split("=") for word in device if "=" in word) for device in devices if model in device]
        assert len(fingers) == 4
        assert all(spice_number(finger["w"]) == approx(width) and finger["ng"] == "1" for finger in fingers)
        assert all(finger["pre_layout"] == "0" and "m" not in finger for finger in fingers)
        for key, total in zip(("ad", "as", "pd", "ps"), totals):
            assert sum(spice_number(finger[key]) for finger in fingers) == approx(total, rel=1e-5)
    assert re.search(r"^XN0_3 y a vss vss sg13_lv_nmos ", text, re.M)
    assert text.splitlines()[0] == ".subckt sg13g2_inv_4 Y A VDD VSS" and text.rstrip().endswith(".ends")

    # a kit device without its junction areas fails
    with pytest.raises(SizingError, match="lacks ad"):
        as_extracted(KIT_CELLS.replace("ad=5.624e-13 ", ""), 0)
