"""Choice of the inverter counts: noise, differential margin, then the CMFB ratios."""

import math
from dataclasses import dataclass, field

import numpy as np

from . import SizingError
from .model import beta_for_bias, frequency_grid, loop_figures
from .netlist import KIT_STRENGTHS
from .stages import (closed_loop_gain, dm_network, effective_open_loop, make_stage, stage1_cm_network,
                     stage2_cm_network)

MARGIN_DEG = 55.0
NOISE_BUDGET = 50e-9
GAIN_FLOOR_DB = 4.0
MIN_INSTANCES = 16
RATIO_MAX = 16
STAGE2_MAX_UNITS = 64
SCREEN_GRID = frequency_grid(1e4, 1e10, 12)

# I3 and I5 carry only the common mode. One inv_1 there (7.2 mV of trip sigma at tt) moves the output
# CM by 1 to 4 mV for lambda from 3 down to 1, against the 16 mV that 4% of vref allows.
DIODE_UNITS = (1, 2, 3, 4)

# The estimator and reference add no gain and no noise margin, so they get at most a third of a stage's units.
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


def _worst_margin(trial, corners, loop_of):
    return min(margin(loop_of(trial, corner), "f", "g") for corner in corners)


def choose_estimator(stage, corners, loop_of):
    """The largest lambda, then rho, then beta that keep the CM-loop margin at every corner given
    and the estimator share.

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
                if _worst_margin(trial, corners, loop_of) >= MARGIN_DEG:
                    i2_best = i2
            if i2_best is None:
                continue

            # raise rho at that lambda
            i4_best = i5
            for i4 in range(i5 + 1, RATIO_MAX * i5 + 1):
                trial = _trial(stage, first, i2_best, i3, i4, i5)
                if trial.units("i7") >= RATIO_MAX * i5 or not fits_share(trial):
                    break
                if _worst_margin(trial, corners, loop_of) >= MARGIN_DEG:
                    i4_best = i4
            trial = _trial(stage, first, i2_best, i3, i4_best, i5)
            key = (i2_best / i3, i4_best / i5, trial.ratio("i7", "i4"), -estimator_units(trial))
            if best is None or key > best[0]:
                best = (key, trial)
    if best is None:
        raise SizingError(f"{stage.name}: no estimator keeps {MARGIN_DEG:g} degrees of CM-loop margin "
                          f"within {ESTIMATOR_SHARE:g} of the gain units")
    return best[1]


def stopping_rules(stage, corner):
    """What ends lambda and rho of a chosen estimator: the ratio limit, the share or the margin.

    choose_estimator keeps the largest step that passes both rules, so a next step that fits the
    share must have failed the margin. corner is the one whose A set I7.
    """
    i2, i3, i4, i5 = (stage.units(position) for position in ("i2", "i3", "i4", "i5"))
    rules = {}
    raised = _trial(stage, corner, i2 + 1, i3, i5, i5)
    if i2 + 1 > RATIO_MAX * i3:
        rules["lambda"] = "ratio limit"
    else:
        rules["lambda"] = "margin" if fits_share(raised) else "share"
    raised = _trial(stage, corner, i2, i3, i4 + 1, i5)
    if i4 + 1 > RATIO_MAX * i5 or raised.units("i7") >= RATIO_MAX * i5:
        rules["rho"] = "ratio limit"
    else:
        rules["rho"] = "margin" if fits_share(raised) else "share"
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

    # size stage 2 from the differential margin
    limit = stage2_margin_limit(first, stage2, margin_corners, around)
    if limit == 0:
        notes.append(f"no stage-2 size keeps {MARGIN_DEG:g} degrees of differential margin, so the netlist's size is kept")
        limit = stage2.units("i1")
    second = with_gain_units(stage2, [1] * limit)

    # choose both estimators
    def stage1_loop(trial, corner):
        return stage1_cm_network(trial, second, corner, around)

    def stage2_loop(trial, corner):
        return stage2_cm_network(trial, corner, around)

    first = choose_estimator(first, margin_corners, stage1_loop)
    second = choose_estimator(second, margin_corners, stage2_loop)

    # repeat stage 2 with the new estimators
    again = stage2_margin_limit(first, second, margin_corners, around)
    if again and again != limit:
        notes.append(f"the stage-2 margin limit moved from {limit} to {again} units with the chosen estimators")
        second = choose_estimator(with_gain_units(second, [1] * again), margin_corners, stage2_loop)
        limit = again

    # say which rule ended each ratio
    words = {"margin": f"the {MARGIN_DEG:g}-degree margin", "share": "the estimator share",
             "ratio limit": f"the ratio limit of {RATIO_MAX}"}
    for label, stage in (("stage 1", first), ("stage 2", second)):
        rules = stopping_rules(stage, margin_corners[0])
        notes.append(f"{label}: {words[rules['lambda']]} ends lambda at {stage.ratio('i2', 'i3'):g} "
                     f"and {words[rules['rho']]} ends rho at {stage.ratio('i4', 'i5'):g}")
    return Choice(first, second, required, limit, notes)
