"""Known-answer tests of the sizing procedure."""

import copy
import math
from dataclasses import dataclass
from pathlib import Path

import pytest
from scipy.optimize import brentq

from sizing import SizingError, procedure
from sizing.netlist import Stage
from sizing.stages import Surroundings, cm_network, corner_from_tables
from sizing.tables import read_table
from sizing_support import choose_estimator, margin_rule
from sizing_support import hand_reference as support_reference

CASES = Path(__file__).parent / "cases"
NEXT_STAGE_C = 1.25e-12
GAIN_UNITS = 8


@dataclass
class Unit:
    noise_100k: float


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its 1e-12 absolute floor, which would pass any femtofarad."""
    return pytest.approx(expected, rel=rel, abs=abs)


def synthetic_corner(cin_scale=1.0):
    unit = read_table(CASES / "sizing_unit_synthetic.txt", "inverter_unit")
    passives = read_table(CASES / "sizing_passives_synthetic.txt", "passives")
    corner = corner_from_tables("synthetic", unit, passives, 27, 0.4)
    corner = copy.deepcopy(corner)
    for cell in corner.cells.values():
        cell.cin *= cin_scale
    return corner


def stage():
    counts = {"i1": GAIN_UNITS, "i1b": GAIN_UNITS, "i6": GAIN_UNITS, "i6b": GAIN_UNITS, "i2": 1, "i2b": 1,
              "i3": 2, "i4": 2, "i5": 2, "i7": 2}
    return Stage("synthetic", {position: [1] * units for position, units in counts.items()})


def hand_reference(corner, n2, n3, n4, n5):
    return support_reference([corner], n2, n3, n4, n5)


def hand_margin(corner, n2, n3, n4, n5, n7):
    """Phase margin of three real poles: output, estimator, and feed with the I6 gates."""
    unit = corner.unit
    g, go, cin, cout = unit.g, unit.go, unit.cin, unit.cout
    nodes = [
        (4 * GAIN_UNITS * go, 4 * GAIN_UNITS * cout + 2 * n2 * cin + NEXT_STAGE_C, 2 * GAIN_UNITS * g),
        (2 * n2 * go + n3 * (g + go), 2 * n2 * cout + n3 * (cin + cout) + n4 * cin, 2 * n2 * g),
        (n4 * go + n5 * (g + go) + n7 * go, (n4 + n7) * cout + n5 * (cin + cout) + 2 * GAIN_UNITS * cin, n4 * g),
    ]
    gain = math.prod(transconductance / conductance for conductance, _, transconductance in nodes)
    poles = [conductance / capacitance / (2 * math.pi) for conductance, capacitance, _ in nodes]
    if gain <= 1:
        return math.inf

    def magnitude(frequency):
        return gain / math.prod(math.hypot(1, frequency / pole) for pole in poles)

    crossover = brentq(lambda frequency: magnitude(frequency) - 1, 1.0, 1e12)
    return 180 - sum(math.degrees(math.atan(crossover / pole)) for pole in poles)


def hand_choice(corners):
    """Largest lambda at rho = 1, then largest rho, with I3 = I5 = 2 and I7 holding the own CM at every corner."""
    margins = []
    i2_best = None
    for i2 in range(1, procedure.RATIO_MAX * 2 + 1):
        i7 = support_reference(corners, i2, 2, 2, 2)
        worst = min(hand_margin(corner, i2, 2, 2, 2, i7) for corner in corners)
        margins.append(worst)
        if worst >= procedure.MARGIN_DEG:
            i2_best = i2
    i4_best = 2
    for i4 in range(3, procedure.RATIO_MAX * 2 + 1):
        i7 = support_reference(corners, i2_best, 2, i4, 2)
        if i7 >= procedure.RATIO_MAX * 2:
            break
        worst = min(hand_margin(corner, i2_best, 2, i4, 2, i7) for corner in corners)
        margins.append(worst)
        if worst >= procedure.MARGIN_DEG:
            i4_best = i4
    return i2_best, i4_best, support_reference(corners, i2_best, 2, i4_best, 2), margins


def run_procedure(corners):
    def loop_of(trial, corner):
        return cm_network(trial, corner, 0.0, NEXT_STAGE_C), "f", "g"

    return choose_estimator(stage(), corners, [margin_rule(loop_of)])


@pytest.fixture
def small_search(monkeypatch):
    monkeypatch.setattr(procedure, "DIODE_UNITS", (2,))
    monkeypatch.setattr(procedure, "RATIO_MAX", 8)

    # the hand choice knows the margin alone, so the share is opened wide
    monkeypatch.setattr(procedure, "ESTIMATOR_SHARE", 4.0)


def test_estimator_choice_matches_the_hand_answer(small_search):
    corners = [synthetic_corner()]
    i2, i4, i7, margins = hand_choice(corners)
    print(f"hand choice: I2 {i2}, I4 {i4}, I7 {i7}")

    # the case stays clear of the 55 degree edge, so the coarse screening grid cannot flip it
    assert all(abs(margin - procedure.MARGIN_DEG) > 1.0 for margin in margins)
    chosen = run_procedure(corners)
    assert (chosen.units("i2"), chosen.units("i3"), chosen.units("i4"), chosen.units("i5"), chosen.units("i7")) == \
        (i2, 2, i4, 2, i7)

    # the margin, not the ratio limit, stops lambda
    assert chosen.ratio("i2", "i3") < procedure.RATIO_MAX
    assert 1 < chosen.ratio("i2", "i3")


def test_worst_corner_decides_in_either_order(small_search):
    fast, slow = synthetic_corner(), synthetic_corner(cin_scale=2.5)
    alone = hand_choice([slow])[:3]
    assert alone != hand_choice([fast])[:3]
    for corners in ([fast, slow], [slow, fast]):
        chosen = run_procedure(corners)
        assert (chosen.units("i2"), chosen.units("i4"), chosen.units("i7")) == hand_choice(corners)[:3]
        assert (chosen.units("i2"), chosen.units("i4")) == alone[:2]


def no_candidates(corner):
    """The ranked candidates of the synthetic stage by its own margin, and the pair search's answer to none."""
    def loop_of(trial, corner):
        return cm_network(trial, corner, 0.0, NEXT_STAGE_C), "f", "g"

    found = procedure.ranked(stage(), [corner], [margin_rule(loop_of)])
    around = Surroundings(1e3, 1e-12, 20e-15, 10e-15, 10e-15)
    with pytest.raises(SizingError) as error:
        procedure.PairSearch(stage(), stage(), [corner], around)
    return found, str(error.value)


def test_no_estimator_with_margin_fails(small_search, monkeypatch):
    monkeypatch.setattr(procedure, "MARGIN_DEG", 95.0)
    found, message = no_candidates(synthetic_corner())
    assert found == []
    assert "no estimator keeps its own CM and 95 degrees of CM-loop margin" in message


@pytest.mark.parametrize("noise_nv, strength, instances", [
    (111, 2, 16), (189, 4, 16), (50, 1, 16), (240, 8, 16), (300, 16, 16), (600, 16, 36)])
def test_stage1_size_from_the_noise_budget(noise_nv, strength, instances):
    required, strengths = procedure.stage1_strengths([Unit(noise_nv * 1e-9)])
    assert required == approx((2 * noise_nv / 50) ** 2)
    assert strengths == [strength] * instances
    assert sum(strengths) >= required * (1 - 1e-9)


def test_noisiest_corner_sets_stage1_in_either_order():
    quiet, loud = Unit(111e-9), Unit(189e-9)
    for corners in ([quiet, loud], [loud, quiet]):
        required, strengths = procedure.stage1_strengths(corners)
        assert required == approx(57.1536)
        assert strengths == [4] * 16


def hand_share_choice(corner, diodes, limit_units):
    """The hand choice over I3 and I5 sizes with a cap on the estimator's units.

    The key is lambda, rho and then the fewest units, as in the procedure.
    """
    best, margins = None, []
    for n3 in diodes:
        for n5 in diodes:

            # raise lambda at rho = 1 until the cap
            i2_best = None
            for i2 in range(1, procedure.RATIO_MAX * n3 + 1):
                i7 = hand_reference(corner, i2, n3, n5, n5)
                if 2 * i2 + n3 + 2 * n5 + i7 > limit_units:
                    break
                margins.append(hand_margin(corner, i2, n3, n5, n5, i7))
                if margins[-1] >= procedure.MARGIN_DEG:
                    i2_best = i2
            if i2_best is None:
                continue

            # raise rho at that lambda
            i4_best = n5
            for i4 in range(n5 + 1, procedure.RATIO_MAX * n5 + 1):
                i7 = hand_reference(corner, i2_best, n3, i4, n5)
                if i7 >= procedure.RATIO_MAX * n5 or 2 * i2_best + n3 + i4 + n5 + i7 > limit_units:
                    break
                margins.append(hand_margin(corner, i2_best, n3, i4, n5, i7))
                if margins[-1] >= procedure.MARGIN_DEG:
                    i4_best = i4
            i7 = hand_reference(corner, i2_best, n3, i4_best, n5)
            units = 2 * i2_best + n3 + i4_best + n5 + i7
            key = (i2_best / n3, i4_best / n5, -units)
            if best is None or key > best[0]:
                best = (key, (i2_best, n3, i4_best, n5, i7))
    return best[1], margins


def chosen_units(chosen):
    return tuple(chosen.units(position) for position in ("i2", "i3", "i4", "i5", "i7"))


def broken_steps(chosen, corner):
    """What the next step of lambda (at rho = 1) and of rho breaks: the share or the margin."""
    i2, i3, i4, i5 = (chosen.units(position) for position in ("i2", "i3", "i4", "i5"))
    answers = []
    for trial in (procedure._trial(chosen, [corner], i2 + 1, i3, i5, i5), procedure._trial(chosen, [corner], i2, i3, i4 + 1, i5)):
        if not procedure.fits_share(trial):
            answers.append("share")
        else:
            counts = chosen_units(trial)
            answers.append("margin" if hand_margin(corner, *counts) < procedure.MARGIN_DEG else "kept")
    return tuple(answers)


def test_share_bounds_the_estimator(monkeypatch):
    monkeypatch.setattr(procedure, "DIODE_UNITS", (2,))
    monkeypatch.setattr(procedure, "RATIO_MAX", 8)
    corner = synthetic_corner()

    # the margin alone takes I2 = 3, which needs 20 units with the I7 that holds the own CM
    monkeypatch.setattr(procedure, "ESTIMATOR_SHARE", 4.0)
    alone = run_procedure([corner])
    assert chosen_units(alone) == (3, 2, 2, 2, 8)
    assert procedure.estimator_units(alone) == 20
    assert broken_steps(alone, corner) == ("margin", "margin")

    # half of the 32 gain units leaves 16, which holds lambda and rho at 1
    monkeypatch.setattr(procedure, "ESTIMATOR_SHARE", 0.5)
    expected, margins = hand_share_choice(corner, (2,), 16)
    print(f"hand choice within 16 units: I2, I3, I4, I5, I7 = {expected}")
    assert expected == (2, 2, 2, 2, 6)
    assert all(abs(margin - procedure.MARGIN_DEG) > 1.0 for margin in margins)
    chosen = run_procedure([corner])
    assert chosen_units(chosen) == expected
    assert procedure.estimator_units(chosen) == 16
    assert procedure.estimator_limit(chosen) == approx(16.0)
    assert broken_steps(chosen, corner) == ("share", "share")
    assert hand_margin(corner, *expected) >= procedure.MARGIN_DEG


def test_single_unit_diodes_win_a_larger_lambda(monkeypatch):
    monkeypatch.setattr(procedure, "RATIO_MAX", 8)
    monkeypatch.setattr(procedure, "ESTIMATOR_SHARE", 0.4)
    corner = synthetic_corner()

    # within 12.8 units, I3 of 2 reaches lambda 0.5 and I3 of 1 reaches lambda 1
    monkeypatch.setattr(procedure, "DIODE_UNITS", (2,))
    assert chosen_units(run_procedure([corner])) == hand_share_choice(corner, (2,), 12.8)[0] == (1, 2, 2, 2, 4)
    monkeypatch.setattr(procedure, "DIODE_UNITS", (1, 2))
    expected, margins = hand_share_choice(corner, (1, 2), 12.8)
    print(f"hand choice with single-unit diodes: I2, I3, I4, I5, I7 = {expected}")
    assert expected == (1, 1, 1, 1, 3)
    assert all(abs(margin - procedure.MARGIN_DEG) > 1.0 for margin in margins)
    chosen = run_procedure([corner])
    assert chosen_units(chosen) == expected
    assert broken_steps(chosen, corner) == ("margin", "margin")


def test_no_estimator_within_the_share_fails(small_search, monkeypatch):
    monkeypatch.setattr(procedure, "ESTIMATOR_SHARE", 0.1)
    found, message = no_candidates(synthetic_corner())
    assert found == []
    assert "within 0.1 of the gain units" in message
