"""Known-answer tests of the outer CM loop, bb_vref's source resistance and the rules that bound a choice."""

import copy
import math

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from sizing import SizingError, procedure
from sizing.model import loop_peak
from sizing.netlist import Stage, channel_lines, read_testbus
from sizing.predict import common_mode_error, outer_loop
from sizing.simulate import closed_loop_deck, double_injection
from sizing.stages import Surroundings, channel_cm_network
from sizing_support import (CASES, GRID, approx, choose_estimator, hand_reference, injection_files, level_rule,
                             outer_rule, peak_db, stage_rules, synthetic_corner)

AROUND = Surroundings(1e3, 1e-12, 20e-15, 10e-15, 10e-15)

# the synthetic unit: G 20 uS, Go 1 uS, Cin 2 fF, Cout 1.5 fF and no Miller capacitance
G, GO, CIN, COUT = 20e-6, 1e-6, 2e-15, 1.5e-15
STAGE1 = (16, 3, 2, 2, 2, 5)


def counts(gain_units, i2, i3, i4, i5, i7):
    return {"i1": gain_units, "i1b": gain_units, "i6": gain_units, "i6b": gain_units, "i2": i2, "i2b": i2,
            "i3": i3, "i4": i4, "i5": i5, "i7": i7}


def stage(name, units):
    return Stage(name, {position: [1] * count for position, count in units.items()})


# hand half circuit of the channel in common mode, both sides merged


def hand_stage(units, s, load_c, bus_c, selected=0.0):
    """Output admittance with the stage's own loop closed, and the I1 pair's transconductance.

    The loop adds G6 G2 G4 / (Yc Yf) to the output, and the feed holds the I6 gates. selected is
    what a selected bus gate adds to the estimator node.
    """
    n1, n6, n2, n3, n4, n5, n7 = (units[key] for key in ("i1", "i6", "i2", "i3", "i4", "i5", "i7"))
    output = (2 * n1 + 2 * n6) * GO + s * ((2 * n1 + 2 * n6) * COUT + 2 * n2 * CIN + load_c)
    estimator = (2 * n2 * GO + n3 * (G + GO) + s * (2 * n2 * COUT + n3 * (CIN + COUT) + n4 * CIN + bus_c)
                 + selected)
    feed = n4 * GO + n5 * (G + GO) + n7 * GO + s * ((n4 + n7) * COUT + n5 * (CIN + COUT) + 2 * n6 * CIN)
    return output + (2 * n6 * G) * (2 * n2 * G) * (n4 * G) / (estimator * feed), 2 * n1 * G


def hand_gate(corner, node, s):
    """What a selected gate adds to its node: on-resistance and series resistor into the pin's 100 MOhm and
    10 pF, and its on capacitance in place of the off one."""
    pin = 1 / 100e6 + s * 10e-12
    off = {"cm1": corner.bus_cm1, "cm2": corner.bus_cm2}[node]
    return 1 / (corner.gate_r[node] + 1 / pin) + s * (corner.gate_c[node] - off)


def hand_outer(one, two, corner, frequency, code="00"):
    """Loop gain across the output wire: stage 2's current into its output, the load and the network side."""
    s = 2j * np.pi * np.asarray(frequency, float)
    first, g1 = hand_stage(one, s, 2 * two["i1"] * CIN + 2 * AROUND.between_c, corner.bus_cm1,
                           hand_gate(corner, "cm1", s) if code == "10" else 0.0)
    second, g2 = hand_stage(two, s, 0.0, corner.bus_cm2, hand_gate(corner, "cm2", s) if code == "11" else 0.0)
    source = 2 / (corner.r_in + AROUND.source_r / 2) + s * (2 * AROUND.input_wire_c + 2 * one["i1"] * CIN)
    feedback = 2 / corner.r_f + s * 2 * corner.c_f
    load = s * 2 * (AROUND.load_c + AROUND.output_wire_c)
    return (g2 * (-g1 / first) * feedback / (feedback + source)
            / (second + load + feedback * source / (feedback + source)))


def hand_peak(one, two, corner, code="00"):
    """Highest magnitude of the hand loop gain in dB, searched finely around the best of a dense sweep."""
    dense = np.logspace(5, 10, 5001)
    k = int(np.argmax(np.abs(hand_outer(one, two, corner, dense, code))))
    found = minimize_scalar(lambda log_f: -abs(hand_outer(one, two, corner, [10 ** log_f], code)[0]),
                            bounds=(np.log10(dense[k - 1]), np.log10(dense[k + 1])), method="bounded",
                            options={"xatol": 1e-8})
    return 20 * math.log10(-found.fun), 10 ** found.x


def hand_stage2_margin(one, two, corner):
    """Stage 2's own CM loop: three real poles, its output loaded by Rf and Cf to the clamped input."""
    n1, n6, n2, n3, n4, n5, n7 = (two[key] for key in ("i1", "i6", "i2", "i3", "i4", "i5", "i7"))
    nodes = [
        ((2 * n1 + 2 * n6) * GO + 2 / corner.r_f,
         (2 * n1 + 2 * n6) * COUT + 2 * n2 * CIN + 2 * (corner.c_f + AROUND.load_c + AROUND.output_wire_c),
         2 * n6 * G),
        (2 * n2 * GO + n3 * (G + GO), 2 * n2 * COUT + n3 * (CIN + COUT) + n4 * CIN + corner.bus_cm2, 2 * n2 * G),
        (n4 * GO + n5 * (G + GO) + n7 * GO, (n4 + n7) * COUT + n5 * (CIN + COUT) + 2 * n6 * CIN, n4 * G),
    ]
    gain = math.prod(transconductance / conductance for conductance, _, transconductance in nodes)
    poles = [conductance / capacitance / (2 * math.pi) for conductance, capacitance, _ in nodes]

    def magnitude(frequency):
        return gain / math.prod(math.hypot(1, frequency / pole) for pole in poles)

    crossover = brentq(lambda frequency: magnitude(frequency) - 1, 1.0, 1e12)
    return 180 - sum(math.degrees(math.atan(crossover / pole)) for pole in poles)


# the model against the hand circuit


def test_outer_loop_matches_the_hand_half_circuit():
    corner = synthetic_corner()
    one, two = counts(*STAGE1), counts(8, 2, 2, 1, 1, 2)
    network, drive, load = channel_cm_network(stage("one", one), stage("two", two), corner, AROUND, "outer")
    assert (drive, load) == ("2o", "w")
    loop = network.loop_gain(GRID, drive, load)

    # DC: stage 1's CM gain, then stage 2's current into its own loop, the source and Rf
    stage1 = 640e-6 / (64e-6 + 640e-6 * 120e-6 * 40e-6 / (48e-6 * 49e-6))
    output = 32e-6 + 320e-6 * 80e-6 * 20e-6 / (46e-6 * 24e-6)
    source, feedback = 2 / 50.5e3, 2 / 100e3
    dc = (-stage1 * 320e-6 * feedback / (feedback + source)
          / (output + feedback * source / (feedback + source)))
    print(f"outer loop at DC: {loop[0].real:.6f}, hand {dc:.6f}")
    assert dc == approx(-0.0985, rel=1e-3)
    assert loop[0].real == approx(dc, rel=1e-4)
    assert abs(loop[0].imag) < 1e-3 * abs(loop[0].real)

    # the whole sweep up to 1 GHz
    below = GRID <= 1e9
    hand = hand_outer(one, two, corner, GRID[below])
    assert np.max(np.abs(loop[below] / hand - 1)) < 1e-3

    # the peak, from the prediction and from the procedure's screen
    peak, where = hand_peak(one, two, corner)
    predicted = outer_loop(stage("one", one), stage("two", two), corner, AROUND)
    print(f"peak {predicted.peak_db:.4f} dB at {predicted.peak_hz / 1e6:.1f} MHz, hand {peak:.4f} dB at {where / 1e6:.1f} MHz")
    assert predicted.dc_db == approx(20 * math.log10(-dc), abs=1e-3)
    assert predicted.peak_db == approx(peak, abs=2e-3)
    assert predicted.peak_hz == approx(where, rel=0.01)
    assert peak_db(network, drive, load, peak) == approx(peak, abs=2e-3)
    assert -4.0 < peak < -2.0


def test_selected_gate_loads_its_cm_node():
    corner = synthetic_corner()
    one, two = counts(*STAGE1), counts(8, 2, 2, 1, 1, 2)
    peaks = {}
    for code in ("00", "10", "11"):
        network, drive, load = channel_cm_network(stage("one", one), stage("two", two), corner, AROUND, "outer", code)
        loop = network.loop_gain(GRID, drive, load)
        below = GRID <= 1e9
        hand = hand_outer(one, two, corner, GRID[below], code)
        assert np.max(np.abs(loop[below] / hand - 1)) < 1e-3, code
        peaks[code] = (outer_loop(stage("one", one), stage("two", two), corner, AROUND, code).peak_db,
                       hand_peak(one, two, corner, code)[0])
    print(f"outer-loop peaks (model, hand) by code: {peaks}")
    for code, (model, hand) in peaks.items():
        assert model == approx(hand, abs=2e-3), code

    # 200 kOhm to the pin's 10 pF shunts cm1 above 80 kHz, which slows stage 1's loop and lifts the peak
    assert peaks["10"][0] - peaks["00"][0] > 0.3
    assert abs(peaks["11"][0] - peaks["00"][0]) < peaks["10"][0] - peaks["00"][0]

    # without Miller capacitance vref reaches no feed, so selecting it changes nothing
    vref = outer_loop(stage("one", one), stage("two", two), corner, AROUND, "01")
    assert vref.peak_db == approx(peaks["00"][0], abs=1e-6)
    with pytest.raises(SizingError, match="no test code is called 12"):
        channel_cm_network(stage("one", one), stage("two", two), corner, AROUND, "outer", "12")


def test_outer_rule_takes_the_worst_code(monkeypatch):
    corner = synthetic_corner()
    one, two = counts(*STAGE1), counts(8, 2, 2, 1, 1, 2)
    first = stage("one", one)
    mission, selected = (hand_peak(one, two, corner, code)[0] for code in ("00", "10"))

    def outer_of(trial, corner, code):
        return channel_cm_network(first, trial, corner, AROUND, "outer", code)

    # a bound between the two peaks: mission mode keeps it, code 10 does not
    monkeypatch.setattr(procedure, "OUTER_PEAK_DB", (mission + selected) / 2)
    alone, every = outer_rule(outer_of, codes=("00",)), outer_rule(outer_of)
    print(f"peaks: mission {mission:.3f} dB, code 10 {selected:.3f} dB")
    assert alone.measure(stage("two", two), [corner]) == [approx(mission, abs=2e-3)]
    assert every.measure(stage("two", two), [corner]) == [approx(selected, abs=0.01)]
    assert not alone.broken(stage("two", two), [corner])
    assert every.broken(stage("two", two), [corner])

    # the mission-mode peak falls 1.1 dB between the screen's grid points, so the rule refines it
    sampled = procedure.screened_peaks([outer_of(stage("two", two), corner, "00")], 100.0)[0]
    assert mission - sampled > 1.0


def test_sharp_peak_is_found_between_grid_points():
    # with I4 = I5 = 2 in stage 2 the loop peaks sharply near 245 MHz
    corner = synthetic_corner()
    one, two = counts(*STAGE1), counts(8, 1, 2, 2, 2, 2)
    peak, where = hand_peak(one, two, corner)
    network, drive, load = channel_cm_network(stage("one", one), stage("two", two), corner, AROUND, "outer")
    sampled = loop_peak(GRID, network.loop_gain(GRID, drive, load))
    refined = outer_loop(stage("one", one), stage("two", two), corner, AROUND)
    print(f"hand {peak:.4f} dB at {where / 1e6:.1f} MHz, sampled {sampled.peak_db:.4f} dB, refined {refined.peak_db:.4f} dB")
    assert peak - sampled.peak_db > 0.1
    assert refined.peak_db == approx(peak, abs=2e-3)
    assert peak_db(network, drive, load, peak) == approx(peak, abs=2e-3)


def test_vref_source_resistance_reaches_each_feed():
    corner = synthetic_corner()
    assert corner.r_vref == approx(40e3) and corner.c_vref == approx(30e-15)
    one, two = counts(*STAGE1), counts(8, 2, 2, 1, 1, 2)

    # vref: 1/Rvref, bb_vref's own capacitance and the seven I7 gates of both stages
    for broken in ("cm1", "cm2", "outer"):
        network = channel_cm_network(stage("one", one), stage("two", two), corner, AROUND, broken)[0]
        for frequency in (1e6, 1e8):
            solution = network.solve(frequency, {"r": 1.0})
            assert 1 / solution["r"] == approx(1 / 40e3 + 2j * math.pi * frequency * (30e-15 + 7 * CIN), rel=1e-6)

    # Stage 1's feed, its strap open, follows vref through five I7 units, inverted and loaded by the feed
    # alone. Stage 2 answers vref too, and a 1e-4 part of that returns through Rf and the input clamp.
    network = channel_cm_network(stage("one", one), stage("two", two), corner, AROUND, "cm1")[0]
    for frequency in (1e6, 1e8):
        solution = network.solve(frequency, {"r": 1.0})
        hand = -100e-6 / (49e-6 + 2j * math.pi * frequency * 17.5e-15)
        assert solution["1f"] / solution["r"] == approx(hand, rel=1e-3)


def test_unknown_loop_fails():
    with pytest.raises(SizingError, match="no CM loop is called cm3"):
        channel_cm_network(stage("one", counts(*STAGE1)), stage("two", counts(8, 2, 2, 1, 1, 2)), synthetic_corner(),
                           AROUND, "cm3")
    with pytest.raises(SizingError, match="nan, inf or zero"):
        loop_peak(GRID, np.where(GRID > 1e8, np.nan, 0.5))


# the bound in the procedure


@pytest.fixture
def stage2_search(monkeypatch):
    monkeypatch.setattr(procedure, "DIODE_UNITS", (2,))
    monkeypatch.setattr(procedure, "RATIO_MAX", 8)
    monkeypatch.setattr(procedure, "ESTIMATOR_SHARE", 4.0)

    # the synthetic loop peaks near -2.6 dB, so the bound is moved there
    monkeypatch.setattr(procedure, "OUTER_PEAK_DB", -2.6)


def hand_stage2_choice(corners, with_outer=True):
    """The largest lambda, then rho, then the fewest units over every I2 and I4 with I3 = I5 = 2, I7 holding the
    own CM at every corner, by the margin and the mission-mode peak."""
    one = counts(*STAGE1)
    checked, kept = [], []
    for i2 in range(1, procedure.RATIO_MAX * 2 + 1):
        for i4 in range(2, procedure.RATIO_MAX * 2 + 1):
            i7 = hand_reference(corners, i2, 2, i4, 2)
            if i7 >= procedure.RATIO_MAX * 2:
                break
            two = counts(8, i2, 2, i4, 2, i7)
            margin = min(hand_stage2_margin(one, two, corner) for corner in corners)
            peak = max(hand_peak(one, two, corner)[0] for corner in corners)
            key = (i2 / 2, i4 / 2, -(2 * i2 + 2 + i4 + 2 + i7))
            checked.append((key, margin, peak))
            if margin >= procedure.MARGIN_DEG and (peak <= procedure.OUTER_PEAK_DB or not with_outer):
                kept.append((key, (i2, i4, i7)))
    best = max(kept)

    # the trials that could change the answer are the chosen one and those that rank above it
    return best[1], [(margin, peak) for key, margin, peak in checked if key >= best[0]]


def stage2_rules(first, rules=("margin", "outer loop")):
    """The stage-2 rules of the procedure by name, the outer loop in mission mode as the hand circuit has it."""
    return stage_rules(2, first, AROUND, rules, codes=("00",))


def chosen_stage2(corners, rules=("margin", "outer loop")):
    first = stage("one", counts(*STAGE1))
    chosen = choose_estimator(stage("two", counts(8, 1, 2, 2, 2, 2)), corners, stage2_rules(first, rules))
    return chosen, (chosen.units("i2"), chosen.units("i4"), chosen.units("i7"))


def test_outer_bound_stops_lambda(stage2_search):
    corner = synthetic_corner()
    expected, checked = hand_stage2_choice([corner])
    print(f"hand choice: I2, I4, I7 = {expected}")
    assert expected[0] == 2

    # the case stays clear of both edges, so the screen cannot flip it
    assert all(abs(margin - procedure.MARGIN_DEG) > 1.0 for margin, _ in checked)
    assert all(abs(peak - procedure.OUTER_PEAK_DB) > 0.02 for _, peak in checked)
    chosen, units = chosen_stage2([corner])
    assert units == expected

    # the outer loop, not the margin, ends lambda
    first = stage("one", counts(*STAGE1))
    raised = procedure._trial(chosen, [corner], expected[0] + 1, 2, 2, 2)
    assert procedure.broken_rule(raised, [corner], stage2_rules(first)) == "outer loop"
    alone, checked = hand_stage2_choice([corner], with_outer=False)
    assert alone[0] > expected[0]
    assert chosen_stage2([corner], rules=("margin",))[1] == alone


def test_worst_corner_of_the_outer_loop_decides_in_either_order(stage2_search):
    # a smaller Cf returns less of the output and lowers the peak by about 0.1 dB
    loud = synthetic_corner()
    quiet = copy.deepcopy(loud)
    quiet.c_f *= 0.7
    alone = {name: hand_stage2_choice([corner])[0] for name, corner in (("loud", loud), ("quiet", quiet))}
    print(f"hand choices alone: {alone}")
    assert alone["loud"][0] == 2 and alone["quiet"][0] == 3
    for corners in ([loud, quiet], [quiet, loud]):
        assert chosen_stage2(corners)[1] == hand_stage2_choice(corners)[0]
        assert chosen_stage2(corners)[1][0] == 2


def test_cm_error_bound_stops_lambda(monkeypatch):
    monkeypatch.setattr(procedure, "DIODE_UNITS", (2,))
    monkeypatch.setattr(procedure, "RATIO_MAX", 8)
    monkeypatch.setattr(procedure, "ESTIMATOR_SHARE", 4.0)
    monkeypatch.setattr(procedure, "CM_ERROR_PCT", 1.2)
    corner = synthetic_corner()
    first = stage("one", counts(*STAGE1))
    rules = stage2_rules(first, ("margin", "cm error"))

    # the rule reads the output CM error of the pair, in either sign
    trial = stage("two", counts(8, 2, 2, 2, 2, 3))
    assert rules[1].measure(trial, [corner]) == [approx(abs(common_mode_error(first, trial, corner, AROUND)["cm_err_pct"]))]

    # an error of 0.5% per unit of lambda keeps lambda at 2.4, so I2 stops at 4 with I3 = 2
    level = level_rule(lambda trial, corner: 0.5 * trial.ratio("i2", "i3"))
    chosen = choose_estimator(stage("two", counts(8, 1, 2, 2, 2, 2)), [corner], rules[:1] + [level])
    assert chosen.units("i2") == 4
    raised = procedure._trial(chosen, [corner], 5, 2, 2, 2)
    assert procedure.broken_rule(raised, [corner], rules[:1] + [level]) == "cm error"
    assert procedure.ranked(stage("two", counts(8, 1, 2, 2, 2, 2)), [corner],
                            [level_rule(lambda trial, corner: 5.0)]) == []

    # a rule with corners of its own is judged there, whatever the search's corners
    skewed = copy.deepcopy(corner)
    skewed.name = "skewed"
    judged = []
    own = level_rule(lambda trial, corner: judged.append(corner.name) or 0.0, [skewed])
    assert procedure.broken_rule(trial, [corner], [own]) is None and judged == ["skewed"]


# the bench's own simulation of the loop


def test_outer_injection_files_give_the_model_peak(tmp_path):
    corner = synthetic_corner()
    network, drive, load = channel_cm_network(stage("one", counts(*STAGE1)), stage("two", counts(8, 2, 2, 1, 1, 2)),
                                              corner, AROUND, "outer")
    injection_files(tmp_path, network, drive, load, "outer")
    simulated = loop_peak(*double_injection(tmp_path, "outer"))
    modelled = loop_peak(GRID, network.loop_gain(GRID, drive, load))
    print(f"outer loop from the injection files: {simulated}")
    assert simulated.peak_db == approx(modelled.peak_db, abs=1e-6)
    assert simulated.peak_hz == approx(modelled.peak_hz, rel=1e-9)
    assert simulated.dc_db == approx(modelled.dc_db, abs=1e-6)


def test_closed_deck_injects_the_outer_loop_with_the_clamp_off():
    channel = channel_lines((CASES / "sizing_channel.spice").read_text())
    bus = read_testbus((CASES / "sizing_testbus.spice").read_text())
    lines = closed_loop_deck("header.spice", "cells.spice", "vref.spice", channel, bus).splitlines()
    voltage = lines.index("let tv = -(v(core_op) + v(core_om)) / (v(outp) + v(outm))")
    current = lines.index("let into_load = -(i(vinj_op) + i(vinj_om))")
    assert lines[voltage - 3:voltage - 1] == ["alter vinj_op ac = 0.5", "alter vinj_om ac = 0.5"]
    assert lines[current - 3:current - 1] == ["alter iinj_op ac = 0.5", "alter iinj_om ac = 0.5"]
    assert "wrdata outer_voltage.txt re_tv im_tv" in lines[voltage:current]
    assert "wrdata outer_current.txt re_into_load im_into_load" in lines[current:]
    assert current < lines.index("alter vclamp dc = 1")
