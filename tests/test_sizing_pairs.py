"""Known-answer tests of the search for both estimators."""

import copy
from collections import Counter

import numpy as np
import pytest

from sizing import SizingError, procedure
from sizing.netlist import Stage
from sizing.predict import common_mode_error, outer_loop
from sizing.stages import TEST_CODES, Surroundings, channel_cm_network, cm_stage_part
from sizing_support import estimator_counts, synthetic_corner

AROUND = Surroundings(1e3, 1e-12, 20e-15, 10e-15, 10e-15)


def stage(name, gain_units, i2=1, i3=1, i4=1, i5=1, i7=1):
    counts = {"i1": gain_units, "i1b": gain_units, "i6": gain_units, "i6b": gain_units, "i2": i2, "i2b": i2,
              "i3": i3, "i4": i4, "i5": i5, "i7": i7}
    return Stage(name, {position: [1] * units for position, units in counts.items()})


@pytest.fixture
def small(monkeypatch):
    """A search small enough to check by hand: I3 and I5 of 2 or 4 units, ratios up to 4."""
    monkeypatch.setattr(procedure, "DIODE_UNITS", (2, 4))
    monkeypatch.setattr(procedure, "RATIO_MAX", 4)
    monkeypatch.setattr(procedure, "ESTIMATOR_SHARE", 4.0)
    monkeypatch.setattr(procedure, "MARGIN_DEG", 30.0)
    monkeypatch.setattr(procedure, "OUTER_PEAK_DB", -5.45)
    monkeypatch.setattr(procedure, "CM_ERROR_PCT", 2.5)
    monkeypatch.setattr(procedure, "SKEWED_CM_ERROR_PCT", 3.0)
    monkeypatch.setattr(procedure, "SKEWED_MARGIN_DEG", 25.0)
    monkeypatch.setattr(procedure, "GUARD_DB", 0.0)
    monkeypatch.setattr(procedure, "GUARD_DEG", 0.0)
    corner = synthetic_corner()
    skewed = copy.deepcopy(corner)
    skewed.name, skewed.trip = "skewed", 0.43
    return corner, skewed


def rules_broken(one, two, corner, skewed):
    """The rules that a pair breaks, each judged on its own: both stages' CM levels, both margins and the refined
    outer loop, each in every test code, at the corner and the skewed one with their own bounds."""
    broken = []
    for at, bound in ((corner, procedure.CM_ERROR_PCT), (skewed, procedure.SKEWED_CM_ERROR_PCT)):
        errors = common_mode_error(one, two, at, AROUND)
        if abs(errors["cm_err_pct"]) > bound:
            broken.append("cm error")
        if abs(errors["cm1_err_pct"]) > bound:
            broken.append("stage-1 cm error")
    for at, floor in ((corner, procedure.MARGIN_DEG), (skewed, procedure.SKEWED_MARGIN_DEG)):
        for loop in ("cm1", "cm2"):
            for code in TEST_CODES:
                if procedure.margin(*channel_cm_network(one, two, at, AROUND, loop, code)) < floor:
                    broken.append("margin")
    peak = max(outer_loop(one, two, at, AROUND, code).peak_db for code in TEST_CODES for at in (corner, skewed))
    if peak > procedure.OUTER_PEAK_DB:
        broken.append("outer loop")
    return broken, peak


def test_pair_search_takes_the_first_pair_that_keeps_every_rule(small, monkeypatch):
    corner, skewed = small
    first, second = stage("one", 4), stage("two", 8)
    search = procedure.PairSearch(first, second, [corner], AROUND, [skewed])
    assert (len(search.ones), len(search.twos)) == (14, 54)

    # every candidate holds its own CM at both corners with its own bound
    for candidate in search.ones + search.twos:
        assert abs(candidate.levels["synthetic"]) <= procedure.CM_ERROR_PCT
        assert abs(candidate.levels["skewed"]) <= procedure.SKEWED_CM_ERROR_PCT

    # the candidates come best first: lambda, then rho, then beta
    keys = [procedure.preference(one) for one in search.ones]
    assert keys == sorted(keys, reverse=True)

    # every pair in order, each rule judged on its own
    expected, passed, peaks = None, Counter(), []
    for column, two in enumerate(search.twos):
        broken, peak = rules_broken(search.ones[0], two, corner, skewed)
        if broken in ([], ["outer loop"]):
            peaks.append(peak)
        if not broken:
            expected = column
            break
        passed[broken[0]] += 1
    print(f"first pair at stage-2 rank {expected}, passed over: {passed}, peaks {peaks}")
    assert expected == 1 and passed == Counter({"outer loop": 1})

    # the case stays clear of the bound, so neither the screen nor the refinement can flip it
    assert all(abs(peak - procedure.OUTER_PEAK_DB) > 0.05 for peak in peaks)
    for slack in (100.0, procedure.SCREEN_SLACK_DB):
        monkeypatch.setattr(procedure, "SCREEN_SLACK_DB", slack)
        pairing = procedure.PairSearch(first, second, [corner], AROUND, [skewed]).pair(AROUND)
        assert (pairing.rank1, pairing.rank2) == (0, expected)
        assert estimator_counts(pairing.stage2) == estimator_counts(search.twos[expected])
    assert pairing.passed["stage 2"] == Counter({"outer loop": 1})

    # a bound that no pair keeps fails clearly
    monkeypatch.setattr(procedure, "OUTER_PEAK_DB", -20.0)
    with pytest.raises(SizingError, match="no pair of estimators"):
        procedure.PairSearch(first, second, [corner], AROUND, [skewed]).pair(AROUND)


def test_cm_rules_need_no_load(small, monkeypatch):
    corner, skewed = small
    search = procedure.PairSearch(stage("one", 4), stage("two", 8), [corner], AROUND, [skewed])

    # a pair is kept for the load search exactly when both stages' CM hold at both corners
    for row in range(0, len(search.ones), 3):
        for column in range(0, len(search.twos), 7):
            errors = [common_mode_error(search.ones[row], search.twos[column], at, AROUND) for at in (corner, skewed)]
            within = all(abs(found[key]) <= bound for found, bound in zip(errors, (procedure.CM_ERROR_PCT,
                                                                                    procedure.SKEWED_CM_ERROR_PCT))
                         for key in ("cm_err_pct", "cm1_err_pct"))
            assert (search.reasons[row, column] is None) == within

    # a bound that no stage holds on its own stops the search before any load
    monkeypatch.setattr(procedure, "CM_ERROR_PCT", 0.001)
    with pytest.raises(SizingError, match="no estimator keeps its own CM"):
        procedure.PairSearch(stage("one", 4), stage("two", 8), [corner], AROUND, [skewed])


def test_outer_estimate_is_exact_on_the_middle_row_and_column(small):
    corner, _ = small
    ones = [procedure._trial(stage("one", 4), [corner], i2, 2, i4, 2) for i2 in (1, 2, 3) for i4 in (2, 3)]
    twos = [procedure._trial(stage("two", 8), [corner], i2, 2, i4, 2) for i2 in (1, 2, 4) for i4 in (2, 4, 6)]
    frames = procedure.PairFrames([corner], AROUND)
    estimate = frames.estimate({corner.name: [cm_stage_part(one, corner, 1) for one in ones]},
                               {corner.name: [cm_stage_part(two, corner, 2) for two in twos]})
    assert estimate.shape == (6, 9)

    # the worst code's peak on the screen's grid, pair by pair
    exact = np.array([[max(20 * np.log10(np.max(np.abs(network.loop_gain(procedure.OUTER_GRID, drive, load))))
                           for network, drive, load in (channel_cm_network(one, two, corner, AROUND, "outer", code)
                                                        for code in TEST_CODES))
                       for two in twos] for one in ones])
    middle1, middle2 = len(ones) // 2, len(twos) // 2
    print(f"estimate minus exact, dB:\n{np.round(estimate - exact, 3)}")
    assert estimate[:, middle2] == pytest.approx(exact[:, middle2], abs=1e-9)
    assert estimate[middle1, :] == pytest.approx(exact[middle1, :], abs=1e-9)
    assert np.max(np.abs(estimate - exact)) < procedure.SCREEN_SLACK_DB


def test_skewed_corner_holds_the_outer_loop_in_every_code(small):
    # a larger Cf at the skewed corner returns more of the output and raises its outer loop
    corner, skewed = small
    skewed.c_f *= 1.6
    first, second = stage("one", 4), stage("two", 8)
    alone = procedure.PairSearch(first, second, [corner], AROUND).pair(AROUND)
    both = procedure.PairSearch(first, second, [corner], AROUND, [skewed]).pair(AROUND)
    peaks = {label: max(outer_loop(pairing.stage1, pairing.stage2, skewed, AROUND, code).peak_db
                        for code in TEST_CODES) for label, pairing in (("alone", alone), ("both", both))}
    print(f"skewed outer peaks: {peaks}, ranks alone {alone.rank2}, both {both.rank2}")
    assert peaks["alone"] > procedure.OUTER_PEAK_DB + 0.05
    assert peaks["both"] <= procedure.OUTER_PEAK_DB
    assert (both.rank1, both.rank2) > (alone.rank1, alone.rank2)
    assert max(outer_loop(both.stage1, both.stage2, corner, AROUND, code).peak_db
               for code in TEST_CODES) <= procedure.OUTER_PEAK_DB


def test_skewed_corners_keep_their_own_margin_floor(small, monkeypatch):
    corner, skewed = small
    assert procedure.margin_floors([corner], [skewed]) == {"synthetic": 30.0, "skewed": 25.0}
    frames = procedure.PairFrames([corner], AROUND, [skewed])
    assert [found.name for found in frames.corners] == ["synthetic", "skewed"]

    # a pair whose CM margins lie between the two floors passes only where the skewed floor applies
    one, two = procedure._trial(stage("one", 4), [corner], 2, 2, 2, 2), procedure._trial(stage("two", 8), [corner], 2, 2, 2, 2)
    margins = [procedure.margin(*channel_cm_network(one, two, corner, AROUND, loop, code))
               for loop in ("cm1", "cm2") for code in TEST_CODES]
    low = min(margins)
    print(f"least CM margin of the pair: {low:.2f} degrees")
    monkeypatch.setattr(procedure, "OUTER_PEAK_DB", 20.0)
    monkeypatch.setattr(procedure, "SKEWED_MARGIN_DEG", low - 1)
    parts = [{at.name: cm_stage_part(stage_, at, number) for at in (corner, skewed)}
             for number, stage_ in ((1, one), (2, two))]
    monkeypatch.setattr(procedure, "MARGIN_DEG", low - 1)
    assert procedure.PairFrames([corner], AROUND, [skewed]).broken(*parts) is None
    monkeypatch.setattr(procedure, "MARGIN_DEG", low + 1)
    assert procedure.PairFrames([corner], AROUND, [skewed]).broken(*parts) == "margin"
    assert procedure.PairFrames([], AROUND, [corner, skewed]).broken(*parts) is None


def test_probes_take_the_frames_near_the_worst(small, monkeypatch):
    corner, skewed = small
    skewed.c_f *= 1.4
    monkeypatch.setattr(procedure, "PROBE_DB", 0.5)
    one, two = procedure._trial(stage("one", 4), [corner], 2, 2, 2, 2), procedure._trial(stage("two", 8), [corner], 2, 2, 2, 2)
    frames = procedure.PairFrames([corner], AROUND, [skewed])
    parts = [{at.name: cm_stage_part(stage_, at, number) for at in (corner, skewed)}
             for number, stage_ in ((1, one), (2, two))]
    peaks = {(at.name, code): 20 * np.log10(np.max(np.abs(
        channel_cm_network(one, two, at, AROUND, "outer", code)[0].loop_gain(procedure.OUTER_GRID, "2o", "w"))))
        for at in (corner, skewed) for code in TEST_CODES}
    worst = max(peaks.values())
    print(f"outer peaks by frame: { {key: round(value, 2) for key, value in peaks.items()} }")
    expected = [key for key, value in peaks.items() if value >= worst - procedure.PROBE_DB]
    assert sorted(frames.probes(*parts)) == sorted(expected)
    assert max(peaks, key=peaks.get) in expected and len(expected) < len(peaks)


def test_pairs_other_than_the_netlist_keep_the_guard(small, monkeypatch):
    corner, skewed = small
    first, second = stage("one", 4), stage("two", 8)
    search = procedure.PairSearch(first, second, [corner], AROUND, [skewed])
    chosen = search.pair(AROUND)
    peak = max(outer_loop(chosen.stage1, chosen.stage2, at, AROUND, code).peak_db
               for code in TEST_CODES for at in (corner, skewed))
    print(f"chosen pair at ranks {chosen.rank1}, {chosen.rank2}, outer peak {peak:.3f} dB")

    # with a guard wider than the pair's room, no candidate is left ...
    room = procedure.OUTER_PEAK_DB - peak
    assert 0.02 < room < 1.0
    monkeypatch.setattr(procedure, "GUARD_DB", room + 0.02)
    with pytest.raises(SizingError, match="no pair of estimators keeps"):
        procedure.PairSearch(first, second, [corner], AROUND, [skewed]).pair(AROUND)

    # ... but the pair stays when the cells hold it, because its wires are then its own
    netlist = procedure.PairSearch(chosen.stage1, chosen.stage2, [corner], AROUND, [skewed]).pair(AROUND)
    assert procedure.same_units(netlist.stage1, chosen.stage1) and procedure.same_units(netlist.stage2, chosen.stage2)
    assert not procedure.same_units(netlist.stage2, search.twos[0])
