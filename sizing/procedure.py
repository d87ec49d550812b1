"""Choice of the inverter counts: noise, differential margin, then the CMFB ratios."""

import math
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from . import SizingError
from .model import beta_for_bias, frequency_grid, loop_figures, network_peak
from .netlist import KIT_STRENGTHS
from .predict import common_mode_error
from .spice import progress
from .stages import channel_cm_network, closed_loop_gain, dm_network, effective_open_loop, make_stage

MARGIN_DEG = 55.0
NOISE_BUDGET = 50e-9
GAIN_FLOOR_DB = 4.0
MIN_INSTANCES = 16
RATIO_MAX = 16
STAGE2_MAX_UNITS = 64
SCREEN_GRID = frequency_grid(1e4, 1e10, 12)
PARTNER_ROUNDS = 3

# A selected test-bus gate raises the outer CM loop's peak by up to 2.6 dB (measured in code 10), and the stab
# testbench holds every code to -3 dB, so the procedure holds mission mode to -5 dB.
OUTER_PEAK_DB = -5.0

# The cm testbench draws no mismatch, so a pair may take half of the 4% row and leave the rest to the
# mismatch of I3 and I5 (below) and of the other positions.
CM_ERROR_PCT = 2.0

# I3 and I5 carry only the common mode. One inv_1 there (7.2 mV of trip sigma at tt) moves the output
# CM by 1 to 4 mV for lambda from 3 down to 1, against the 16 mV that 4% of vref allows.
DIODE_UNITS = (1, 2, 3, 4)

# The estimator and reference add no gain and no noise margin, so they get at most half as many units as
# the gain and CMFB inverters.
ESTIMATOR_SHARE = 0.5
ESTIMATOR_POSITIONS = ("i2", "i2b", "i3", "i4", "i5", "i7")
GAIN_POSITIONS = ("i1", "i1b", "i6", "i6b")


@dataclass
class Choice:
    stage1: object
    stage2: object
    noise_units: float
    pm_limit_units: int
    notes: list = field(default_factory=list)


def stage1_strengths(corners, budget=NOISE_BUDGET):
    """Gain-position units from the OTA noise budget, as whole kit cells of 16 or more instances.

    Stage 1 gives the OTA 2 v_unit / sqrt(N1), from I1, I1' and the equal I6, I6'.
    """
    required = max((2 * corner.noise_100k / budget) ** 2 for corner in corners)
    needed = required * (1 - 1e-9)
    for strength in KIT_STRENGTHS:
        if MIN_INSTANCES * strength >= needed:
            return required, [strength] * MIN_INSTANCES
    return required, [KIT_STRENGTHS[-1]] * math.ceil(needed / KIT_STRENGTHS[-1])


def peak_db(network, drive, load, grid=SCREEN_GRID):
    return network_peak(network, drive, load, grid).peak_db


def margin(network, drive, load, grid=SCREEN_GRID):
    """Phase margin of a loop; inf for a loop that never reaches 0 dB, -inf for one that cannot be read."""
    loop = network.loop_gain(grid, drive, load)
    if abs(loop[0]) <= 1 and np.all(np.abs(loop) <= 1):
        return math.inf
    try:
        return loop_figures(grid, loop).margin_deg
    except SizingError:
        return -math.inf


def with_units(stage, name, **units):
    counts = {position: list(strengths) for position, strengths in stage.positions.items()}
    for position, value in units.items():
        counts[position] = list(value) if isinstance(value, (list, tuple)) else [1] * value
    return make_stage(name, counts, stage)


def with_gain_units(stage, strengths):
    return with_units(stage, stage.name, i1=strengths, i1b=strengths, i6=strengths, i6b=strengths)


def choose_reference(stage, corner):
    """I7 units from equation 10, beta = 2 lambda eps2, rounded to whole inv_1 units."""
    beta = beta_for_bias(corner.gain, stage.ratio("i2", "i3"))
    return max(1, round(beta * stage.units("i4")))


def estimator_units(stage):
    return sum(stage.units(position) for position in ESTIMATOR_POSITIONS)


def estimator_limit(stage):
    """Most units that the estimator and reference of a stage may take."""
    return ESTIMATOR_SHARE * sum(stage.units(position) for position in GAIN_POSITIONS)


def fits_share(stage):
    return estimator_units(stage) <= estimator_limit(stage) * (1 + 1e-9)


def _trial(stage, corner, i2, i3, i4, i5):
    trial = with_units(stage, stage.name, i2=i2, i2b=i2, i3=i3, i4=i4, i5=i5)
    return with_units(trial, stage.name, i7=choose_reference(trial, corner))


@dataclass
class Rule:
    """A figure of a trial stage at one corner and the range it must keep."""
    name: str
    text: str
    measure: Callable
    low: float = -math.inf
    high: float = math.inf

    def broken(self, trial, corner):
        return not self.low <= self.measure(trial, corner) <= self.high


def margin_rule(loop_of):
    """The stage's own CM loop keeps MARGIN_DEG; loop_of(trial, corner) gives (network, drive, load)."""
    return Rule("margin", f"{MARGIN_DEG:g} degrees of CM-loop margin",
                lambda trial, corner: margin(*loop_of(trial, corner)), low=MARGIN_DEG)


def outer_rule(outer_of):
    """The outer CM loop peaks at OUTER_PEAK_DB at most; outer_of(trial, corner) gives (network, drive, load)."""
    return Rule("outer loop", f"the outer CM loop at {OUTER_PEAK_DB:g} dB",
                lambda trial, corner: peak_db(*outer_of(trial, corner)), high=OUTER_PEAK_DB)


def level_rule(error_of):
    """The output CM error stays within CM_ERROR_PCT; error_of(trial, corner) gives it in % of vref."""
    return Rule("cm error", f"the output CM within {CM_ERROR_PCT:g}%",
                lambda trial, corner: abs(error_of(trial, corner)), high=CM_ERROR_PCT)


def channel_rules(number, other, around):
    """The margin, outer-loop and CM-error rules for trials of stage number (1 or 2) beside the other stage."""
    def pair(trial):
        return (trial, other) if number == 1 else (other, trial)

    return [margin_rule(lambda trial, corner: channel_cm_network(*pair(trial), corner, around, f"cm{number}")),
            outer_rule(lambda trial, corner: channel_cm_network(*pair(trial), corner, around, "outer")),
            level_rule(lambda trial, corner: common_mode_error(*pair(trial), corner, around)["cm_err_pct"])]


def broken_rule(trial, corners, rules):
    """The name of the first rule that a trial breaks at any corner given, or None."""
    for rule in rules:
        if any(rule.broken(trial, corner) for corner in corners):
            return rule.name
    return None


def choose_estimator(stage, corners, rules):
    """The largest lambda, then rho, then beta that keep every rule at every corner given, within the
    estimator share.

    I7 follows equation 10 at the first corner, and lambda and beta rho stay within the ratio limit.
    Among equal ratios the fewest units win.
    """
    first = corners[0]
    best = None
    for i3 in DIODE_UNITS:
        for i5 in DIODE_UNITS:

            # raise lambda at rho = 1; the units only grow with I2, so the share ends the search
            i2_best = None
            for i2 in range(1, RATIO_MAX * i3 + 1):
                trial = _trial(stage, first, i2, i3, i5, i5)
                if not fits_share(trial):
                    break
                if broken_rule(trial, corners, rules) is None:
                    i2_best = i2
            if i2_best is None:
                continue

            # raise rho at that lambda
            i4_best = i5
            for i4 in range(i5 + 1, RATIO_MAX * i5 + 1):
                trial = _trial(stage, first, i2_best, i3, i4, i5)
                if trial.units("i7") >= RATIO_MAX * i5 or not fits_share(trial):
                    break
                if broken_rule(trial, corners, rules) is None:
                    i4_best = i4
            trial = _trial(stage, first, i2_best, i3, i4_best, i5)
            key = (i2_best / i3, i4_best / i5, trial.ratio("i7", "i4"), -estimator_units(trial))
            if best is None or key > best[0]:
                best = (key, trial)
    if best is None:
        raise SizingError(f"{stage.name}: no estimator keeps {' and '.join(rule.text for rule in rules)} "
                          f"within {ESTIMATOR_SHARE:g} of the gain units")
    return best[1]


def candidates(stage, corner):
    """Every estimator within the ratio limit and the share, with I7 from equation 10 at the corner given."""
    for i3 in DIODE_UNITS:
        for i5 in DIODE_UNITS:
            for i2 in range(1, RATIO_MAX * i3 + 1):
                if not fits_share(_trial(stage, corner, i2, i3, i5, i5)):
                    break
                for i4 in range(i5, RATIO_MAX * i5 + 1):
                    trial = _trial(stage, corner, i2, i3, i4, i5)
                    if trial.units("i7") >= RATIO_MAX * i5 or not fits_share(trial):
                        break
                    yield trial


def estimator_counts(stage):
    return tuple(stage.units(position) for position in ESTIMATOR_POSITIONS)


def quietest_estimator(stage, corners, rules, quiet):
    """The estimator that keeps every rule but quiet and gives quiet's figure its lowest worst-corner value."""
    ranked = [(max(quiet.measure(trial, corner) for corner in corners), estimator_counts(trial), trial)
              for trial in candidates(stage, corners[0])]
    others = [rule for rule in rules if rule is not quiet]
    for worst, counts, trial in sorted(ranked, key=lambda entry: entry[:2]):
        if broken_rule(trial, corners, others) is None:
            return trial
    raise SizingError(f"{stage.name}: no estimator keeps {' and '.join(rule.text for rule in others)} "
                      f"within {ESTIMATOR_SHARE:g} of the gain units")


def choose_pair(first, second, corners, around):
    """Both estimators for the given gain positions, or SizingError when no pair keeps every rule.

    Stage 1 keeps its priority. It is searched against the stage-2 estimator that leaves the outer loop
    lowest, and that partner is found again for each new stage 1 until stage 1 settles or PARTNER_ROUNDS
    have passed. Stage 2 then takes the largest ratios that stage 1 and the rules leave it.
    """
    chosen = choose_estimator(first, corners, channel_rules(1, second, around)[:1])
    for _ in range(PARTNER_ROUNDS):
        rules = channel_rules(2, chosen, around)
        partner = quietest_estimator(second, corners, rules, rules[1])
        again = choose_estimator(first, corners, channel_rules(1, partner, around))
        settled = estimator_counts(again) == estimator_counts(chosen)
        chosen = again
        if settled:
            break
    second = choose_estimator(second, corners, channel_rules(2, chosen, around))

    # check stage 1 against the final stage 2, whose loads and vref coupling it has not seen
    rule = broken_rule(chosen, corners, channel_rules(1, second, around))
    if rule:
        raise SizingError(f"{first.name}: the chosen estimator breaks the {rule} rule beside the chosen stage 2")
    return chosen, second


def stopping_rules(stage, corner, judge=None):
    """What ends lambda and rho of a chosen estimator: the ratio limit, the share or a rule of the search.

    choose_estimator keeps the largest step that passes every rule, so a next step that fits the share
    broke one of them. judge(trial) names it; without judge the margin is taken. corner is the one whose
    A set I7.
    """
    i2, i3, i4, i5 = (stage.units(position) for position in ("i2", "i3", "i4", "i5"))

    def rule_of(raised):
        if not fits_share(raised):
            return "share"
        return (judge(raised) or "margin") if judge else "margin"

    rules = {}
    if i2 + 1 > RATIO_MAX * i3:
        rules["lambda"] = "ratio limit"
    else:
        rules["lambda"] = rule_of(_trial(stage, corner, i2 + 1, i3, i5, i5))
    raised = _trial(stage, corner, i2, i3, i4 + 1, i5)
    if i4 + 1 > RATIO_MAX * i5 or raised.units("i7") >= RATIO_MAX * i5:
        rules["rho"] = "ratio limit"
    else:
        rules["rho"] = rule_of(raised)
    return rules


def dm_margin(stage1, stage2, corner, around):
    return margin(dm_network(stage1, stage2, corner, around), "z", "w")


def predicted_gain_db(stage1, stage2, corner, around):
    effective = effective_open_loop(stage1, stage2, corner)
    if effective <= 0:
        return -math.inf
    return 20 * np.log10(closed_loop_gain(effective, corner.r_f, corner.r_in + around.source_r / 2))


def stage2_margin_limit(stage1, stage2, corners, around):
    """Largest stage-2 gain-position units (inv_1) that keep the differential margin at every corner given."""
    limit = 0
    for units in range(1, STAGE2_MAX_UNITS + 1):
        trial = with_gain_units(stage2, [1] * units)
        if min(dm_margin(stage1, trial, corner, around) for corner in corners) >= MARGIN_DEG:
            limit = units
    return limit


def stage2_gain_floor(stage1, stage2, corner, around):
    """Fewest stage-2 gain-position units that reach the gain floor at this corner; 0 if none does."""
    for units in range(1, STAGE2_MAX_UNITS + 1):
        if predicted_gain_db(stage1, with_gain_units(stage2, [1] * units), corner, around) >= GAIN_FLOOR_DB:
            return units
    return 0


def choose(stage1, stage2, margin_corners, noise_corners, around):
    """The procedure, starting from the netlist's stages; equation 10 takes A of the first margin corner."""
    notes = []

    # size stage 1 from the noise budget
    required, strengths = stage1_strengths(noise_corners)
    first = with_gain_units(stage1, strengths)

    # bound stage 2 by the differential margin
    limit = stage2_margin_limit(first, stage2, margin_corners, around)
    if limit == 0:
        notes.append(f"no stage-2 size keeps {MARGIN_DEG:g} degrees of differential margin, so the netlist's size is kept")
        limit = stage2.units("i1")

    # Step stage 2 down from that bound until both estimators keep every rule. Each unit raises the outer
    # loop's peak by 1.2 to 1.5 dB between 6 and 9 units, more than the estimators can take back.
    for units in range(limit, 0, -1):
        progress(f"choosing both estimators beside {units} stage-2 units")
        second = with_gain_units(stage2, [1] * units)
        try:
            chosen1, chosen2 = choose_pair(first, second, margin_corners, around)
        except SizingError as error:
            notes.append(f"with {units} stage-2 units, {error}")
            continue
        if min(dm_margin(chosen1, chosen2, corner, around) for corner in margin_corners) < MARGIN_DEG:
            notes.append(f"with {units} stage-2 units the chosen estimators lose the {MARGIN_DEG:g}-degree "
                         "differential margin")
            continue
        first, second = chosen1, chosen2
        break
    else:
        raise SizingError("no stage-2 size lets both estimators keep every rule")

    # say which rule ended each ratio
    words = {"margin": f"the {MARGIN_DEG:g}-degree margin", "share": "the estimator share",
             "ratio limit": f"the ratio limit of {RATIO_MAX}", "outer loop": f"the outer loop's {OUTER_PEAK_DB:g} dB",
             "cm error": f"the {CM_ERROR_PCT:g}% CM error"}
    for number, label, stage, other in ((1, "stage 1", first, second), (2, "stage 2", second, first)):
        rules = channel_rules(number, other, around)
        ends = stopping_rules(stage, margin_corners[0], lambda trial: broken_rule(trial, margin_corners, rules))
        notes.append(f"{label}: {words[ends['lambda']]} ends lambda at {stage.ratio('i2', 'i3'):g} "
                     f"and {words[ends['rho']]} ends rho at {stage.ratio('i4', 'i5'):g}")
    return Choice(first, second, required, limit, notes)
