"""Choice of the inverter counts and the output load: noise, gain, load, the CMFB ratios, then the power budget."""

import dataclasses
import math
from collections import Counter
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from . import SizingError
from .model import frequency_grid, loop_figures, loop_gains, network_peak
from .netlist import KIT_STRENGTHS
from .predict import bandwidth, cm_sigma, common_mode_error, noise_density, power_by_position
from .spice import progress
from .stages import (TEST_CODES, cells_of, closed_loop_gain, cm_assemble, cm_frame, cm_stage_part, dc_first,
                     dc_second, dm_network, effective_open_loop, make_stage, output_levels, own_errors)

MARGIN_DEG = 55.0

# The skewed corners keep 5 degrees over the 45-degree rows of the stab testbench, because the extracted
# wiring between the stage-1 outputs leaves the differential loop short of 55 degrees at sf, 0.88 V and 0 C.
SKEWED_MARGIN_DEG = 50.0
NOISE_BUDGET = 50e-9
GAIN_FLOOR_DB = 4.0
MIN_INSTANCES = 16
RATIO_MAX = 16
STAGE2_MAX_UNITS = 64
STAGE1_MAX_CELLS = 64

SCREEN_GRID = frequency_grid(1e4, 1e10, 12)

# the outer loop peaks between about 3 and 400 MHz, so its screen starts at 100 kHz
OUTER_GRID = frequency_grid(1e5, 1e10, 12)

# Stage 2 aims 0.4 dB over the gain floor for extraction and mismatch.
GAIN_MARGIN_DB = 0.4

# The crossings keep 0.2 dB over the gain floor, because the crossing ss with bcs passives lowers Rin and Rf and
# so leaves stage 2 least gain into the network.
CROSSING_GAIN_MARGIN_DB = 0.2

# 5% under the 100 nV/rtHz noise row, and 5% over the 0.6 MHz bandwidth row
NOISE_LIMIT = 95e-9
BANDWIDTH_LIMIT = 0.63e6

# The procedure spends the 300 uW power row up to POWER_CEILING at tt, counted as the channel draws it. The
# cells draw 2.5 to 3% over the trip-point count of their positions, because the I6 gates and the estimator
# nodes sit off the trip point (sim_power_uw against pred_power_uw, this bench at tt on the extracted cores
# of the 64-unit and the 120-unit stage 1: 188.0 against 182.9 and 293.0 against 285.7 uW).
POWER_CEILING = 295e-6
BIAS_POWER = 1.03

# Output CM under mismatch: the signed error's mean and CM_SIGMAS of its sigma stay under the 4% row. The
# sigma comes from the unit's trip-point spread through the DC half circuit (predict.cm_sigma), times
# CM_SIGMA_SCALE, the simulated sigma of the signed error over the predicted one (the cm testbench over 300
# samples at tt on the extracted core of the 64-unit stage 1: 1.27% against 1.22%).
CM_ROW_PCT = 4.0
CM_SIGMAS = 4.0
CM_SIGMA_SCALE = 1.04
ESTIMATOR_MULTIPLES = (1, 2, 3, 4)

# Stage 1 grows for the 60 nV/rtHz stretch row at tt until the model reads this aim. The noise testbench
# reads 1.0 to 1.7% over the model (sizing_noise at tt on the extracted core).
STRETCH_NOISE = 60e-9
STRETCH_NOISE_AIM = 59e-9

# square cap_cmim loads in whole um, up to the kit's largest MIM device (MIM.g, 5625 um2)
LOAD_SIDES_UM = tuple(range(10, 76))

# Every test code is held 1 dB under the -3 dB row of the stab testbench, which leaves room for extraction
# and mismatch.
OUTER_PEAK_DB = -4.0

# The cm testbench draws no mismatch, so a pair may take half of the 4% row and leave the rest to the
# mismatch of I3 and I5 (below) and of the other positions. The skewed corners run without mismatch, against
# the 4% of the cm row and of the startup testbench's band for both stages, so they take 3%.
CM_ERROR_PCT = 2.0
SKEWED_CM_ERROR_PCT = 3.0

# I3 and I5 carry only the common mode. One inv_1 there (7.2 mV of trip sigma at tt) moves the output
# CM by 1 to 4 mV for lambda from 3 down to 1, against the 16 mV that 4% of vref allows.
DIODE_UNITS = (1, 2, 3, 4)

# The estimator and reference add no gain and no noise margin, so they get at most half as many units as
# the gain and CMFB inverters.
ESTIMATOR_SHARE = 0.5
ESTIMATOR_POSITIONS = ("i2", "i2b", "i3", "i4", "i5", "i7")
GAIN_POSITIONS = ("i1", "i1b", "i6", "i6b")

# A ratio is raised until this many steps in a row break a rule, because the CM error can come back
# within its bound as I7 rounds differently.
BROKEN_STEPS = 3

# A sampled peak this close to its bound is refined between grid points, because a sharp peak can fall
# 1 dB or more between the screen's grid points. The pair search gives up after this many pairs that keep
# the output CM.
REFINE_DB = 3.0
PAIR_CHECKS = 400

# The outer loop's estimate from one row and one column of pairs lies within 0.8 dB of the whole network
# (300 random pairs at 58 um), so a pair is checked when its estimate comes within 1 dB of the bound.
SCREEN_SLACK_DB = 1.0

# The estimate runs only in the frames (corner and test code) where the middle pair's outer loop comes
# within this of its worst frame. Code 10 at the low supply is the worst nearly everywhere, and a frame
# left out only lets more pairs through to the full check, which holds every frame.
PROBE_DB = 3.0

# A pair other than the netlist's own must keep the outer loop and the CM margins with room to spare,
# because its wires are shared out from another layout. Moving stage 2 from one estimator to the next
# changed the coupling between cm2 and feed2 from 9.9 to 0.5 fF with the routing tracks, and its outer
# loop read -4.0 dB from the other layout and -5.1 dB from its own (this bench at tt on two extracted cores).
GUARD_DB = 1.0
GUARD_DEG = 2.0


@dataclass
class Step:
    """One step of the power budget: its name, the channel power at tt after it (W, as drawn) and what it took."""
    name: str
    power: float
    text: str


@dataclass
class Choice:
    stage1: object
    stage2: object
    load_side: float
    noise_units: float
    load_floor_side: float
    load_ceiling_side: float
    notes: list = field(default_factory=list)
    steps: list = field(default_factory=list)
    load_least_side: float = math.nan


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


def margin(network, drive, load):
    """Phase margin of one loop on SCREEN_GRID; inf for a loop that never reaches 0 dB, -inf for one that
    cannot be read."""
    return margin_of(network.loop_gain(SCREEN_GRID, drive, load))


def with_units(stage, name, **units):
    counts = {position: list(strengths) for position, strengths in stage.positions.items()}
    for position, value in units.items():
        counts[position] = list(value) if isinstance(value, (list, tuple)) else [1] * value
    return make_stage(name, counts, stage)


def with_gain_units(stage, strengths):
    return with_units(stage, stage.name, i1=strengths, i1b=strengths, i6=strengths, i6b=strengths)


def with_load(around, side):
    """The surroundings with a square cap_cmim load of the given side (m) on each output."""
    return dataclasses.replace(around, load_width=side, load_length=side)


def choose_reference(stage, corners):
    """I7 units that hold the stage's own CM nearest vref at its worst corner, its input at vref.

    Equation 10 (beta = 2 lambda eps2) makes the reference gain 1, but the trip point's distance from
    vref still reaches the output. With the input at vref the error is zero where
    beta rho eps4 = 1 + 2 lambda rho eps2 eps4 + 2/A, about one unit of beta rho above equation 10, and the
    whole-unit count nearest that at every corner is taken.
    """
    sevens = np.arange(1, RATIO_MAX * stage.units("i5") + 1)
    errors = np.array([own_errors(stage, corner, sevens) for corner in corners])
    best = int(np.argmin(np.max(np.abs(errors), axis=0)))
    return int(sevens[best]), {corner.name: float(errors[number, best]) for number, corner in enumerate(corners)}


def estimator_units(stage):
    return sum(stage.units(position) for position in ESTIMATOR_POSITIONS)


def estimator_limit(stage):
    """Most units that the estimator and reference of a stage may take."""
    return ESTIMATOR_SHARE * sum(stage.units(position) for position in GAIN_POSITIONS)


def fits_share(stage):
    return estimator_units(stage) <= estimator_limit(stage) * (1 + 1e-9)


def _trial(stage, corners, i2, i3, i4, i5):
    trial = with_units(stage, stage.name, i2=i2, i2b=i2, i3=i3, i4=i4, i5=i5)
    sevens, levels = choose_reference(trial, corners)
    trial = with_units(trial, stage.name, i7=sevens)
    trial.levels = levels
    return trial


@dataclass
class Rule:
    """Figures of a trial stage at some corners and the range that each must keep.

    measure(trial, corners) gives one figure for each corner. A rule with corners of its own is judged
    there instead of at the corners of the search.
    """
    name: str
    text: str
    measure: Callable
    low: float = -math.inf
    high: float = math.inf
    corners: list = None

    def broken(self, trial, corners):
        return any(not self.low <= value <= self.high for value in self.measure(trial, self.corners or corners))


def margin_of(loop):
    """Phase margin of a loop gain on SCREEN_GRID; inf for one that never reaches 0 dB, -inf for one that
    cannot be read."""
    if abs(loop[0]) <= 1 and np.all(np.abs(loop) <= 1):
        return math.inf
    try:
        return loop_figures(SCREEN_GRID, loop).margin_deg
    except SizingError:
        return -math.inf


def screened_peaks(breaks, bound, loops=None):
    """Peaks of loop gains in dB on OUTER_GRID; those that come within REFINE_DB of bound are refined.

    loops may hold the loop gains of the breaks on OUTER_GRID already. A refined peak is never lower
    than its sampled one, so a loop sampled over the bound is already out.
    """
    loops = loop_gains(breaks, OUTER_GRID) if loops is None else loops
    peaks = [float(20 * np.log10(np.max(np.abs(loop)))) for loop in loops]
    if max(peaks) > bound:
        return peaks
    return [network_peak(*found, OUTER_GRID).peak_db if peak > bound - REFINE_DB else peak
            for peak, found in zip(peaks, breaks)]


def broken_rule(trial, corners, rules):
    """The name of the first rule that a trial breaks at any corner given, or None."""
    for rule in rules:
        if rule.broken(trial, corners):
            return rule.name
    return None


def same_units(stage, other):
    return all(stage.units(position) == other.units(position) for position in stage.positions)


def preference(stage):
    """The larger lambda wins, then rho, and among equal ratios the fewer units."""
    return stage.ratio("i2", "i3"), stage.ratio("i4", "i5"), -estimator_units(stage)


def ranked(stage, corners, rules, levels=None):
    """Every estimator within the ratio limit and the share that keeps the rules at every corner given, best first.

    I7 holds the stage's own CM at the corners of levels (those given by default). For each I3 and I5,
    rho rises from 1, and at each rho lambda rises until BROKEN_STEPS steps in a row break a rule. Rho
    stops after BROKEN_STEPS values in a row with no lambda kept.
    """
    levels = list(levels or corners)
    found = []
    for i3 in DIODE_UNITS:
        for i5 in DIODE_UNITS:
            empty = 0
            for i4 in range(i5, RATIO_MAX * i5 + 1):
                lowest = _trial(stage, levels, 1, i3, i4, i5)
                if lowest.units("i7") >= RATIO_MAX * i5 or not fits_share(lowest) or empty >= BROKEN_STEPS:
                    break
                kept = misses = 0
                for i2 in range(1, RATIO_MAX * i3 + 1):
                    trial = _trial(stage, levels, i2, i3, i4, i5)
                    if trial.units("i7") >= RATIO_MAX * i5 or not fits_share(trial) or misses >= BROKEN_STEPS:
                        break
                    if broken_rule(trial, corners, rules) is None:
                        found.append(trial)
                        kept, misses = kept + 1, 0
                    else:
                        misses += 1
                empty = 0 if kept else empty + 1
    return sorted(found, key=preference, reverse=True)


def margin_floors(corners, skewed=()):
    """{corner name: the margin it must keep}."""
    return {corner.name: MARGIN_DEG for corner in corners} | {corner.name: SKEWED_MARGIN_DEG for corner in skewed}


class PairFrames:
    """The CM frames of the channel at the margin and skewed corners, which every pair of stages shares."""

    def __init__(self, corners, around, skewed=()):
        self.floors = margin_floors(corners, skewed)
        corners = self.corners = list(corners) + list(skewed)
        self.loops = {(corner.name, loop, code): cm_frame(corner, around, loop, code) for corner in corners
                      for loop in ("cm1", "cm2") for code in TEST_CODES}
        self.outer = {(corner.name, code): cm_frame(corner, around, "outer", code) for corner in corners
                      for code in TEST_CODES}

    def margins(self, number, parts, other):
        """CM-loop margins of stage number at every corner; parts and other hold its and the other stage's
        (G, C) by corner name."""
        ordered = (lambda name: (parts[name], other[name])) if number == 1 else \
            (lambda name: (other[name], parts[name]))
        breaks = [cm_assemble(self.loops[corner.name, f"cm{number}", "00"], *ordered(corner.name))
                  for corner in self.corners]
        return [margin_of(loop) for loop in loop_gains(breaks, SCREEN_GRID)]

    def keeps_own(self, number, parts, other, guarded=False):
        """Whether stage number keeps its own CM-loop margin at every corner in every test code beside the
        other stage, with GUARD_DEG to spare where guarded; parts and other hold (G, C) by corner name."""
        ordered = (lambda name: (parts[name], other[name])) if number == 1 else \
            (lambda name: (other[name], parts[name]))
        breaks = [cm_assemble(self.loops[corner.name, f"cm{number}", code], *ordered(corner.name))
                  for corner in self.corners for code in TEST_CODES]
        floors = [self.floors[corner.name] + (GUARD_DEG if guarded else 0.0) for corner in self.corners
                  for code in TEST_CODES]
        return all(margin_of(loop) >= floor for loop, floor in zip(loop_gains(breaks, SCREEN_GRID), floors))

    def broken(self, first, second, probes=(), guarded=False):
        """The first of the outer loop and the two margins that a pair breaks in any test code, or None; first
        and second hold each stage's (G, C) by corner name, and guarded asks for GUARD_DB and GUARD_DEG
        to spare.

        The outer loop's sampled peaks come first, in the frames of probes before the rest, because they
        end most of the pairs that fail.
        """
        bound = OUTER_PEAK_DB - (GUARD_DB if guarded else 0.0)
        spare = GUARD_DEG if guarded else 0.0
        if probes:
            loops = loop_gains([cm_assemble(self.outer[key], first[key[0]], second[key[0]]) for key in probes],
                               OUTER_GRID)
            if np.max(np.abs(loops)) > 10 ** (bound / 20):
                return "outer loop"
        outer = [cm_assemble(self.outer[corner.name, code], first[corner.name], second[corner.name])
                 for corner in self.corners for code in TEST_CODES]
        loops = loop_gains(outer, OUTER_GRID)
        if np.max(np.abs(loops)) > 10 ** (bound / 20):
            return "outer loop"
        breaks = [cm_assemble(self.loops[corner.name, loop, code], first[corner.name], second[corner.name])
                  for loop in ("cm1", "cm2") for corner in self.corners for code in TEST_CODES]
        floors = [self.floors[corner.name] + spare for loop in ("cm1", "cm2") for corner in self.corners
                  for code in TEST_CODES]
        if any(margin_of(loop) < floor for loop, floor in zip(loop_gains(breaks, SCREEN_GRID), floors)):
            return "margin"
        if max(screened_peaks(outer, bound, loops)) > bound:
            return "outer loop"
        return None

    def probes(self, first, second):
        """The (corner name, code) of every frame where the outer loop of one pair comes within PROBE_DB of its
        worst; first and second hold each stage's (G, C) by corner name."""
        keys = list(self.outer)
        loops = loop_gains([cm_assemble(self.outer[key], first[key[0]], second[key[0]]) for key in keys], OUTER_GRID)
        peaks = 20 * np.log10(np.max(np.abs(loops), axis=1))
        return [key for key, peak in zip(keys, peaks) if peak >= np.max(peaks) - PROBE_DB]

    def estimate(self, firsts, seconds, keys=None):
        """Outer-loop peak in dB of every pair of stages, worst of the frames keys, from one row and one column.

        The loop is close to the product of a stage-1 factor and a stage-2 factor, so each pair is taken
        as its stage 1 beside a middle stage 2, times its stage 2 beside a middle stage 1, over both middles.
        firsts and seconds hold lists of (G, C) by corner name, and keys the (corner name, code) of the
        frames, every frame by default.
        """
        middle1, middle2 = len(firsts[self.corners[0].name]) // 2, len(seconds[self.corners[0].name]) // 2
        worst = None
        for name, code in keys or list(self.outer):
            ones, twos = firsts[name], seconds[name]
            frame = self.outer[name, code]
            row = np.abs(_gains([cm_assemble(frame, one, twos[middle2]) for one in ones]))
            column = np.abs(_gains([cm_assemble(frame, ones[middle1], two) for two in twos]))
            peak = np.max(row[:, None, :] * column[None, :, :] / row[middle1][None, None, :], axis=2)
            worst = peak if worst is None else np.maximum(worst, peak)
        return 20 * np.log10(worst)


def _gains(breaks, chunk=200):
    return np.concatenate([loop_gains(breaks[start:start + chunk], OUTER_GRID)
                           for start in range(0, len(breaks), chunk)])


class PairSearch:
    """Both estimators for the given gain positions, searched once for the CM levels and then at each load.

    Stage 1 keeps its priority: the pair whose stage 1 ranks highest wins, and beside that stage 1 the
    highest-ranked stage 2. I7 of each candidate holds the stage's own CM at every corner, the skewed
    ones too. Each stage's candidates keep their own CM within the bounds and their own margin beside
    the other stage's smallest estimator, with the largest load given, where a margin is widest. A pair
    must keep both stages' CM at every corner, which no load changes. At a load it must then keep both
    margins beside each other and the outer loop at every corner, the skewed ones too, each in every
    test code, with GUARD_DB and GUARD_DEG to spare unless it is the pair of the stages given. A pair whose
    estimated outer loop lies more than SCREEN_SLACK_DB over the bound is not checked.
    """

    def __init__(self, first, second, corners, around, skewed=()):
        self.corners, self.skewed = list(corners), list(skewed)
        self.netlist = (first, second)
        levels = self.corners + self.skewed
        frames = PairFrames(corners, around)
        wires = around.wires
        smallest = self.smallest = {
            number: {corner.name: cm_stage_part(_trial(stage, levels, 1, 1, 1, 1), corner, number, wires)
                     for corner in levels} for number, stage in ((1, first), (2, second))}

        def own_margin(number):
            return Rule("margin", f"{MARGIN_DEG:g} degrees of CM-loop margin", low=MARGIN_DEG,
                        measure=lambda trial, _: frames.margins(
                            number, {corner.name: cm_stage_part(trial, corner, number, wires) for corner in corners},
                            smallest[3 - number]))

        def own_level(name, group, bound):
            return Rule(name, f"its own CM within {bound:g}%", high=bound, corners=group,
                        measure=lambda trial, at: [abs(trial.levels[corner.name]) for corner in at])

        rules = {number: [rule for rule in (own_level("own cm error", self.corners, CM_ERROR_PCT),
                                            own_level("own skewed cm error", self.skewed, SKEWED_CM_ERROR_PCT))
                          if rule.corners] + [own_margin(number)] for number in (1, 2)}
        self.ones = ranked(first, corners, rules[1], levels)
        self.twos = ranked(second, corners, rules[2], levels)
        if not self.ones or not self.twos:
            raise SizingError(f"{(second if self.ones else first).name}: no estimator keeps its own CM and "
                              f"{MARGIN_DEG:g} degrees of CM-loop margin within {ESTIMATOR_SHARE:g} of the gain units")
        progress(f"pairing {len(self.ones)} stage-1 and {len(self.twos)} stage-2 estimators for the CM levels")

        # solve both stages' CM of every stage 2 beside each stage 1 at once
        parts = {corner.name: [dc_second(two, corner) for two in self.twos] for corner in levels}
        self.reasons = np.full((len(self.ones), len(self.twos)), None, object)
        for row, one in enumerate(self.ones):
            for prefix, group, bound in (("skewed ", self.skewed, SKEWED_CM_ERROR_PCT), ("", self.corners, CM_ERROR_PCT)):
                for corner in group:
                    middle, output = output_levels(dc_first(one, corner, around), parts[corner.name], corner)
                    self.reasons[row, np.abs(output - corner.vref) / corner.vref * 100 > bound] = prefix + "cm error"
                    self.reasons[row, np.abs(middle - corner.vref) / corner.vref * 100 > bound] = \
                        prefix + "stage-1 cm error"

        # stamp the candidates that some pair keeps
        kept = self.reasons == None  # noqa: E711
        self.rows, self.columns = np.flatnonzero(kept.any(axis=1)), np.flatnonzero(kept.any(axis=0))
        self.firsts = {corner.name: {row: cm_stage_part(self.ones[row], corner, 1, wires) for row in self.rows}
                       for corner in levels}
        self.seconds = {corner.name: {column: cm_stage_part(self.twos[column], corner, 2, wires)
                                      for column in self.columns}
                        for corner in levels}

    def pair(self, around):
        """The best pair at the load of around, or SizingError."""
        if not len(self.rows):
            raise SizingError("no pair of estimators keeps the output CM and stage 1's CM at every corner")
        frames = PairFrames(self.corners, around, self.skewed)
        ones = {name: [stamps[row] for row in self.rows] for name, stamps in self.firsts.items()}
        twos = {name: [stamps[column] for column in self.columns] for name, stamps in self.seconds.items()}
        middle = {name: (stamps[len(stamps) // 2], twos[name][len(twos[name]) // 2]) for name, stamps in ones.items()}
        probes = frames.probes({name: pair[0] for name, pair in middle.items()},
                               {name: pair[1] for name, pair in middle.items()})
        estimate = frames.estimate(ones, twos, probes)
        reasons = self.reasons.copy()
        screened = reasons[np.ix_(self.rows, self.columns)]
        screened[(screened == None) & (estimate > OUTER_PEAK_DB + SCREEN_SLACK_DB)] = "outer loop"  # noqa: E711
        reasons[np.ix_(self.rows, self.columns)] = screened

        # A stage that loses its own margin beside the other's smallest estimator, where the margin is widest,
        # is passed over with every partner. The netlist's own stages are judged without the guard.
        own = {}

        def keeps_own(number, index):
            if (number, index) not in own:
                stage, stamps = ((self.ones[index], self.firsts) if number == 1 else (self.twos[index], self.seconds))
                guarded = not same_units(stage, self.netlist[number - 1])
                own[number, index] = frames.keeps_own(number, {name: parts[index] for name, parts in stamps.items()},
                                                      self.smallest[3 - number], guarded)
            return own[number, index]

        # check the pairs left in order
        passed = {"stage 1": Counter(), "stage 2": Counter()}
        checked = 0
        for row in range(len(self.ones)):
            if row in self.firsts[self.corners[0].name] and not keeps_own(1, row):
                reasons[row, reasons[row] == None] = "margin"  # noqa: E711
            for column in np.flatnonzero(reasons[row] == None):  # noqa: E711
                if not keeps_own(2, column):
                    reasons[:, column][reasons[:, column] == None] = "margin"  # noqa: E711
                    continue
                checked += 1
                if checked > PAIR_CHECKS:
                    raise SizingError(f"no pair of estimators keeps every rule within the first {PAIR_CHECKS} "
                                      "pairs that keep the CM and come near the outer loop's bound")
                guarded = not (same_units(self.ones[row], self.netlist[0])
                               and same_units(self.twos[column], self.netlist[1]))
                reasons[row, column] = frames.broken({name: stamps[row] for name, stamps in self.firsts.items()},
                                                     {name: stamps[column] for name, stamps in self.seconds.items()},
                                                     probes, guarded)
                if reasons[row, column] is None:
                    passed["stage 2"].update(reasons[row, :column])
                    return Pairing(self.ones[row], self.twos[column], row, column, len(self.ones), len(self.twos),
                                   passed)
            passed["stage 1"][Counter(reasons[row]).most_common(1)[0][0]] += 1
        raise SizingError("no pair of estimators keeps the CM, both margins and the outer loop")


@dataclass
class Pairing:
    """A chosen pair, its ranks among the candidates of each stage, and why the higher-ranked ones were passed
    over: stage 1 by the rule that held back the most of its partners, stage 2 by rule beside the chosen stage 1."""
    stage1: object
    stage2: object
    rank1: int
    rank2: int
    count1: int
    count2: int
    passed: dict


def dm_margin(stage1, stage2, corner, around):
    return margin(dm_network(stage1, stage2, corner, around), "z", "w")


def predicted_gain_db(stage1, stage2, corner, around):
    effective = effective_open_loop(stage1, stage2, corner)
    if effective <= 0:
        return -math.inf
    return 20 * np.log10(closed_loop_gain(effective, corner.r_f, corner.r_in + around.source_r / 2))


def channel_power(stage1, stage2, corner):
    return sum(power_by_position(stage1, stage2, corner).values())


def drawn_power(stage1, stage2, corner):
    """Channel power as the cells draw it (W), from the count by position."""
    return channel_power(stage1, stage2, corner) * BIAS_POWER


def gain_targets(corners, crossings):
    """(corner, least predicted gain in dB) for the corners and the crossings."""
    return ([(corner, GAIN_FLOOR_DB + GAIN_MARGIN_DB) for corner in corners]
            + [(corner, GAIN_FLOOR_DB + CROSSING_GAIN_MARGIN_DB) for corner in crossings])


def stage2_units(stage1, stage2, corners, around, crossings=()):
    """Fewest stage-2 gain-position units that keep the gain targets and the noise limit at every corner.

    The units come in whole cells of the netlist's gain strength, so that each side stays one row of equal
    cells, and the netlist's instances are kept where the units match. Returns (units, stage 2), or
    SizingError when the power ceiling at the first corner comes first.
    """
    step = max(stage2.positions["i1"])
    targets = gain_targets(corners, crossings)
    for count in range(1, STAGE2_MAX_UNITS // step + 1):
        units = count * step
        trial = with_gain_units(stage2, [step] * count)
        if trial.units("i1") == stage2.units("i1"):
            trial = stage2
        if drawn_power(stage1, trial, corners[0]) > POWER_CEILING:
            raise SizingError(f"stage 2 reaches {POWER_CEILING * 1e6:g} uW at {corners[0].name} with {units} units "
                              f"before it keeps its gain targets and {NOISE_LIMIT * 1e9:g} nV/rtHz at every corner")
        if all(predicted_gain_db(stage1, trial, corner, around) >= target for corner, target in targets) and \
                all(noise_density(stage1, trial, corner, around) <= NOISE_LIMIT for corner in corners):
            return units, trial
    raise SizingError(f"no stage 2 up to {STAGE2_MAX_UNITS} units keeps its gain targets and "
                      f"{NOISE_LIMIT * 1e9:g} nV/rtHz at every corner")


def load_bounds(stage1, stage2, corners, around, skewed=()):
    """Smallest load side (m) that keeps the differential margin at every corner, the skewed ones too, and
    largest that keeps the bandwidth at the margin corners; None where no side does."""
    sides = [side * 1e-6 for side in LOAD_SIDES_UM]
    floors = margin_floors(corners, skewed)
    floor = next((side for side in sides
                  if all(dm_margin(stage1, stage2, corner, with_load(around, side)) >= floors[corner.name]
                         for corner in list(corners) + list(skewed))), None)
    ceiling = next((side for side in reversed(sides)
                    if all(bandwidth(stage1, stage2, corner, with_load(around, side)) >= BANDWIDTH_LIMIT
                           for corner in corners)), None)
    return floor, ceiling


def smallest_load_pair(first, second, margin_corners, around, skewed, notes):
    """The smallest load at which both estimators keep every rule, with its pair: (side, Pairing, loaded
    surroundings, floor, ceiling, search), or SizingError."""
    everywhere, floors = list(margin_corners) + list(skewed), margin_floors(margin_corners, skewed)

    # bound the load by the differential margin and the bandwidth
    floor, ceiling = load_bounds(first, second, margin_corners, around, skewed)
    if floor is None or ceiling is None or floor > ceiling:
        raise SizingError(f"no output load keeps {MARGIN_DEG:g} degrees of differential margin and "
                          f"{BANDWIDTH_LIMIT / 1e6:g} MHz at every corner with {second.units('i1')} stage-2 units")

    # take the smallest load at which both estimators keep every rule
    sides = [side * 1e-6 for side in LOAD_SIDES_UM if floor <= side * 1e-6 <= ceiling]
    search = PairSearch(first, second, margin_corners, with_load(around, sides[-1]), skewed)
    found = {}

    def pairing_at(index):
        if index not in found:
            progress(f"checking the pairs beside a {sides[index] * 1e6:g} um load")
            loaded = with_load(around, sides[index])
            try:
                pairing = search.pair(loaded)
                if any(dm_margin(pairing.stage1, pairing.stage2, corner, loaded) < floors[corner.name]
                       for corner in everywhere):
                    raise SizingError(f"the chosen estimators lose the {MARGIN_DEG:g}-degree differential margin")
                found[index] = pairing
            except SizingError as error:
                notes.append(f"with {first.units('i1')} stage-1 units and a {sides[index] * 1e6:g} um load, {error}")
                found[index] = None
        return found[index]

    # Note that the search halves the range of loads, on the ground that a larger load never loses a pair.
    low, high = -1, len(sides) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if pairing_at(middle) is None:
            low = middle
        else:
            high = middle
    if pairing_at(high) is None:
        raise SizingError("no output load up to the bandwidth limit lets both estimators keep every rule")
    return sides[high], found[high], with_load(around, sides[high]), floor, ceiling


def stage1_counts(first, second, margin_corners, around):
    """Stage-1 sizes in cells a gain position, largest first: from the smaller of the size that reaches
    STRETCH_NOISE_AIM and the largest whose design fits under the ceiling with first's estimator and reference
    beside second, down to first's own size."""
    here, base = margin_corners[0], len(first.positions["i1"])
    strength = max(first.positions["i1"])
    largest = base
    while largest < STAGE1_MAX_CELLS and \
            drawn_power(with_gain_units(first, [strength] * (largest + 1)), second, here) <= POWER_CEILING:
        largest += 1
    aim = next((count for count in range(base, largest + 1)
                if noise_density(with_gain_units(first, [strength] * count), second, here, around)
                <= STRETCH_NOISE_AIM), largest)
    return list(range(aim, base - 1, -1))


def estimator_multiple(stage):
    """The largest whole number that divides every estimator and reference count of a stage of inv_1 units."""
    return math.gcd(*(stage.units(position) for position in ESTIMATOR_POSITIONS))


def divided(stage, multiple):
    """The stage with its estimator and reference counts divided by a whole multiple, as inv_1 units."""
    return with_units(stage, stage.name, **{position: stage.units(position) // multiple
                                            for position in ESTIMATOR_POSITIONS})


def keeps_netlist(stage1, stage2, margin_corners, skewed, around, spread, counts, units, notes):
    """Whether the netlist's own design is the procedure's: its stage 2 has the units that the gain targets ask
    for, its stage 1 the first size of counts, its load lies between the floor and the ceiling, and it keeps
    every rule, the mismatch aim and the power ceiling."""
    here = margin_corners[0]
    if stage2.units("i1") != units or len(stage1.positions["i1"]) != counts[0]:
        notes.append(f"the netlist's sizes ({len(stage1.positions['i1'])} stage-1 cells, {stage2.units('i1')} "
                     f"stage-2 units) are not the budget's ({counts[0]} cells, {units} units)")
        return False
    floor, ceiling = load_bounds(stage1, stage2, margin_corners, around, skewed)
    if floor is None or ceiling is None or not floor <= around.load_width <= ceiling \
            or abs(around.load_width - around.load_length) > 1e-9:
        notes.append("the netlist's load lies outside the floor and ceiling of its sizes")
        return False
    frames = PairFrames(margin_corners, around, skewed)
    reason = design_broken(stage1, stage2, margin_corners, skewed, around, frames, guarded=False)
    if reason is None and drawn_power(stage1, stage2, here) > POWER_CEILING:
        reason = "power"
    if reason is None and mismatch_figure(stage1, stage2, here, around, spread) > CM_ROW_PCT:
        reason = "mismatch"
    if reason:
        notes.append(f"the netlist's own design breaks {RULE_WORDS[reason]}")
        return False
    return True


def choose(stage1, stage2, margin_corners, noise_corners, around, skewed=(), spread=None):
    """The procedure, starting from the netlist's stages; the loops and levels hold at the skewed corners too.

    The noise budget and the gain targets give the least sizes of the gain positions. The power ceiling is
    then spent in order: the output CM under mismatch, by whole multiples of stage 2's estimator and
    reference, and stage 1 for the stretch noise at the first margin corner, the largest that the ceiling
    allows beside the netlist's estimators. Where the netlist's own design has those sizes and keeps every
    rule, the mismatch aim and the ceiling, it is kept. Otherwise the load and both estimators are chosen at
    each stage-1 size in turn, largest first, until a design keeps every rule and the mismatch aim under the
    ceiling. What is left goes to stage 2 for distortion. spread holds the unit's area and per-instance
    trip-point variances at the first margin corner (V^2).
    """
    if spread is None:
        raise SizingError("the procedure needs the unit's trip-point spread for the output CM under mismatch")
    notes, here = [], margin_corners[0]

    # size stage 1 from the noise budget
    required, strengths = stage1_strengths(noise_corners)
    first = with_gain_units(stage1, strengths)

    # size stage 2 for the gain at the margin corners and the crossings
    progress("sizing stage 2 for the gain floor")
    floor_units, _ = stage2_units(first, stage2, margin_corners, around)
    units, second = stage2_units(first, stage2, margin_corners, around, skewed)
    counts = stage1_counts(first, second, margin_corners, around)

    # keep the netlist's design where it is the procedure's, or else search the sizes in turn
    netlist = (stage1, stage2)
    if keeps_netlist(stage1, stage2, margin_corners, skewed, around, spread, counts, units, notes):
        chosen1, chosen2, loaded = stage1, stage2, around
        side = around.load_width
        floor, ceiling = load_bounds(stage1, stage2, margin_corners, around, skewed)
        frames = PairFrames(margin_corners, around, skewed)
        pairing = None
        least = least_load(stage1, stage2, margin_corners, skewed, around, floor)
    else:
        side, pairing, loaded, floor, ceiling, frames, chosen2 = search_sizes(
            stage1, second, margin_corners, skewed, around, spread, counts, netlist, notes)
        chosen1 = pairing.stage1
        least = side
    multiple = estimator_multiple(chosen2)

    # record what each aim took, from the budget's sizes up
    strength1, strength2 = max(first.positions["i1"]), max(second.positions["i1"])
    budget1 = with_gain_units(chosen1, strengths)
    pair2 = divided(chosen2, multiple)
    floor2 = with_gain_units(pair2, [strength2] * (floor_units // strength2))
    gained2 = with_gain_units(pair2, chosen2.positions["i1"])
    noise = noise_density(chosen1, chosen2, here, loaded)
    figure = mismatch_figure(chosen1, chosen2, here, loaded, spread)
    steps = [Step("gain floor", drawn_power(budget1, floor2, here),
                  f"stage 1 at the noise budget ({budget1.units('i1')} units a gain position), stage 2 at "
                  f"{floor_units} units for {GAIN_FLOOR_DB + GAIN_MARGIN_DB:g} dB at "
                  + ", ".join(corner.name for corner in margin_corners)),
             Step("crossing gain", drawn_power(budget1, gained2, here),
                  f"stage 2 at {units} units for {GAIN_FLOOR_DB + CROSSING_GAIN_MARGIN_DB:g} dB at every crossing"),
             Step("CM under mismatch", drawn_power(budget1, chosen2, here),
                  f"stage 2's estimator and reference {multiple} times the ratios' fewest units, {figure:.2f}% at "
                  f"{CM_SIGMAS:g} sigma" + ("" if figure <= CM_ROW_PCT else
                                            f", which gives way over the {CM_ROW_PCT:g}% aim"))]
    text = (f"stage 1 at {chosen1.units('i1')} units a gain position, {noise * 1e9:.1f} nV/rtHz at {here.name} "
            f"by the model, with an estimator and reference of {estimator_units(chosen1)} units, "
            f"{estimator_power(chosen1, here) * BIAS_POWER * 1e6:.1f} uW, for its CM loop and the outer CM loop, "
            f"and a {side * 1e6:g} um load")
    if noise > STRETCH_NOISE_AIM:
        text += f"; the aim of {STRETCH_NOISE_AIM * 1e9:g} nV/rtHz gives way at the power ceiling"
    steps.append(Step("stretch noise", drawn_power(chosen1, chosen2, here), text))
    chosen2 = distortion_step(chosen1, chosen2, margin_corners, skewed, loaded, frames, spread, netlist, steps)

    # say why the higher-ranked estimators were passed over
    if pairing is None:
        notes.append(f"the netlist's own design keeps every rule at the budget's sizes, so it is kept with its "
                     f"{side * 1e6:g} um load; the smallest load at which it keeps every rule is "
                     f"{least * 1e6:g} um")
    else:
        for label, rank, total, other in (("stage 1", pairing.rank1, pairing.count1, "with any stage 2"),
                                          ("stage 2", pairing.rank2, pairing.count2, "beside the chosen stage 1")):
            held = ", ".join(f"{number} by {RULE_WORDS[name]}"
                             for name, number in pairing.passed[label].most_common())
            notes.append(f"{label} takes candidate {rank + 1} of {total} that keep their own CM and margin"
                         + (f"; the higher-ranked ones {other} miss {held}" if held else ""))
    notes += [f"power step {step.name}: {step.power * 1e6:.1f} uW at {here.name}, {step.text}" for step in steps]
    return Choice(chosen1, chosen2, side, required, floor, ceiling, notes, steps, least)


def least_load(stage1, stage2, margin_corners, skewed, around, floor):
    """The smallest square load side from floor up to the netlist's at which the netlist's design keeps every
    rule."""
    for side in [side * 1e-6 for side in LOAD_SIDES_UM if floor <= side * 1e-6 < around.load_width]:
        loaded = with_load(around, side)
        if design_broken(stage1, stage2, margin_corners, skewed, loaded, PairFrames(margin_corners, loaded, skewed),
                         guarded=False) is None:
            return side
    return around.load_width


def estimator_power(stage, corner):
    return sum(cells_of(stage, corner, position).current for position in ESTIMATOR_POSITIONS) * corner.vdd


def search_sizes(stage1, second, margin_corners, skewed, around, spread, counts, netlist, notes):
    """The load and both estimators at each stage-1 size of counts in turn, until a design keeps every rule and
    the mismatch aim under the ceiling; where none keeps the aim, the one with the lowest figure.

    Returns (side, Pairing, loaded surroundings, floor, ceiling, frames, stage 2 with its multiple).
    """
    here, kept = margin_corners[0], None
    strength = max(stage1.positions["i1"])
    reasons = Counter()
    for count in counts:
        progress(f"sizing the load and estimators with stage 1 at {count} cells a gain position")
        sized = with_gain_units(stage1, [strength] * count)
        try:
            side, pairing, loaded, floor, ceiling = smallest_load_pair(sized, second, margin_corners, around,
                                                                       skewed, notes)
        except SizingError as error:
            notes.append(f"with stage 1 at {count} cells a gain position, {error}")
            continue
        frames = PairFrames(margin_corners, loaded, skewed)
        _, chosen2, figure = mismatch_multiple(pairing.stage1, pairing.stage2, margin_corners, skewed, loaded,
                                               frames, spread, netlist, reasons)
        if drawn_power(pairing.stage1, chosen2, here) > POWER_CEILING:
            notes.append(f"with stage 1 at {count} cells a gain position, the design passes the power ceiling")
            continue
        design = (side, pairing, loaded, floor, ceiling, frames, chosen2, figure)
        if figure <= CM_ROW_PCT:
            return design[:-1]
        if kept is None or figure < kept[-1]:
            kept = design
    if kept is None:
        raise SizingError("no stage-1 size gives a design that keeps every rule under the power ceiling")
    return kept[:-1]


def mismatch_multiple(first, second, margin_corners, skewed, loaded, frames, spread, netlist, reasons):
    """The fewest whole multiples of stage 2's estimator and reference that keep the mismatch aim and every rule,
    as (multiple, stage 2, figure); where none does, the multiple with the lowest figure that keeps every rule."""
    here = margin_corners[0]
    best = (1, second, mismatch_figure(first, second, here, loaded, spread))
    for multiple in ESTIMATOR_MULTIPLES:
        trial = multiplied(second, multiple)
        if multiple > 1:
            if drawn_power(first, trial, here) > POWER_CEILING:
                reasons["power"] += 1
                break
            reason = design_broken(first, trial, margin_corners, skewed, loaded, frames,
                                   guarded_design(first, trial, netlist))
            if reason:
                reasons[reason] += 1
                continue
        figure = mismatch_figure(first, trial, here, loaded, spread)
        if figure <= CM_ROW_PCT:
            return multiple, trial, figure
        if figure < best[2]:
            best = (multiple, trial, figure)
    return best


RULE_WORDS = {"margin": f"a {MARGIN_DEG:g}-degree margin", "outer loop": f"the outer loop's {OUTER_PEAK_DB:g} dB",
              "cm error": f"the output CM within {CM_ERROR_PCT:g}%",
              "stage-1 cm error": f"stage 1's CM within {CM_ERROR_PCT:g}%",
              "own cm error": f"a stage's own CM within {CM_ERROR_PCT:g}%",
              "skewed cm error": f"the output CM within {SKEWED_CM_ERROR_PCT:g}% at the skewed corners",
              "skewed stage-1 cm error": f"stage 1's CM within {SKEWED_CM_ERROR_PCT:g}% at the skewed corners",
              "skewed own cm error": f"a stage's own CM within {SKEWED_CM_ERROR_PCT:g}% at the skewed corners",
              "dm margin": "the differential margin", "gain": "a gain target", "noise": "the noise limit",
              "power": f"the {POWER_CEILING * 1e6:g} uW ceiling", "no pair": "no pair of estimators at any load",
              "mismatch": f"{CM_SIGMAS:g} sigma of the output CM within {CM_ROW_PCT:g}%"}


def design_broken(first, second, margin_corners, skewed, loaded, frames, guarded=True):
    """The first rule that a whole design breaks at its load, or None.

    Both stages' CM, each stage's own CM, every CM-loop margin and the outer loop in every test code, the
    differential margin, the gain targets and the noise limit are held as the pair search holds them;
    guarded asks for GUARD_DB and GUARD_DEG to spare.
    """
    floors = margin_floors(margin_corners, skewed)
    for prefix, group, bound in (("", margin_corners, CM_ERROR_PCT), ("skewed ", skewed, SKEWED_CM_ERROR_PCT)):
        for corner in group:
            levels = common_mode_error(first, second, corner, loaded)
            if abs(levels["cm_err_pct"]) > bound:
                return prefix + "cm error"
            if abs(levels["cm1_err_pct"]) > bound:
                return prefix + "stage-1 cm error"
            if any(abs(own_errors(stage, corner, [stage.units("i7")])[0]) > bound for stage in (first, second)):
                return prefix + "own cm error"
    corners = list(margin_corners) + list(skewed)
    parts = [{corner.name: cm_stage_part(stage, corner, number, loaded.wires) for corner in corners}
             for number, stage in ((1, first), (2, second))]
    reason = frames.broken(*parts, guarded=guarded)
    if reason:
        return reason
    if any(dm_margin(first, second, corner, loaded) < floors[corner.name] for corner in corners):
        return "dm margin"
    if any(predicted_gain_db(first, second, corner, loaded) < target
           for corner, target in gain_targets(margin_corners, skewed)):
        return "gain"
    if any(noise_density(first, second, corner, loaded) > NOISE_LIMIT for corner in margin_corners):
        return "noise"
    return None


def mismatch_figure(first, second, corner, loaded, spread):
    """Mean and CM_SIGMAS sigma of the signed output CM error under mismatch, in % of vref."""
    sigma, _ = cm_sigma(first, second, corner, loaded, *spread)
    return abs(common_mode_error(first, second, corner, loaded)["cm_err_pct"]) + CM_SIGMAS * CM_SIGMA_SCALE * sigma


def multiplied(stage, multiple):
    """The stage with every estimator and reference instance repeated, so that its ratios stay."""
    return with_units(stage, stage.name, **{position: stage.positions[position] * multiple
                                            for position in ESTIMATOR_POSITIONS})


def guarded_design(first, second, netlist):
    """Whether a design differs from the netlist's, so that it must keep the guards."""
    return not (same_units(first, netlist[0]) and same_units(second, netlist[1]))


def distortion_step(first, second, margin_corners, skewed, loaded, frames, spread, netlist, steps):
    """Stage 2 grown cell by cell with what the power ceiling leaves, at the chosen load, while every rule holds."""
    here, best, stopped = margin_corners[0], second, "power"
    step = max(second.positions["i1"])
    for count in range(len(second.positions["i1"]) + 1, STAGE2_MAX_UNITS // step + 1):
        trial = with_gain_units(second, [step] * count)
        if drawn_power(first, trial, here) > POWER_CEILING:
            break
        reason = design_broken(first, trial, margin_corners, skewed, loaded, frames, guarded_design(first, trial, netlist))
        if not reason and mismatch_figure(first, trial, here, loaded, spread) > CM_ROW_PCT:
            reason = "mismatch"
        if reason:
            stopped = reason
            break
        best = trial
    left = POWER_CEILING - drawn_power(first, best, here)
    text = (f"stage 2 at {best.units('i1')} units a gain position, {left * 1e6:.1f} uW left under the ceiling"
            + ("" if stopped == "power" else f"; the next cell breaks {RULE_WORDS[stopped]}"))
    steps.append(Step("distortion", drawn_power(first, best, here), text))
    return best
