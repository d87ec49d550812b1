"""Choice of the inverter counts and the output load: noise, gain, load, then the CMFB ratios."""

import dataclasses
import math
from collections import Counter
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from . import SizingError
from .model import frequency_grid, loop_figures, loop_gains, network_peak
from .netlist import KIT_STRENGTHS
from .predict import bandwidth, noise_density, power_by_position
from .spice import progress
from .stages import (TEST_CODES, closed_loop_gain, cm_assemble, cm_frame, cm_stage_part, dc_first,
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
SCREEN_GRID = frequency_grid(1e4, 1e10, 12)

# the outer loop peaks between about 3 and 400 MHz, so its screen starts at 100 kHz
OUTER_GRID = frequency_grid(1e5, 1e10, 12)

# Stage 2 aims 0.4 dB over the gain floor for extraction and mismatch.
GAIN_MARGIN_DB = 0.4

# 5% under the 100 nV/rtHz noise row, 5% over the 0.6 MHz bandwidth row, and the power aimed at
NOISE_LIMIT = 95e-9
BANDWIDTH_LIMIT = 0.63e6
POWER_LIMIT = 200e-6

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
class Choice:
    stage1: object
    stage2: object
    load_side: float
    noise_units: float
    load_floor_side: float
    load_ceiling_side: float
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


def stage2_units(stage1, stage2, corners, around):
    """Fewest stage-2 gain-position units (inv_1) that keep the gain target and the noise limit at every corner.

    The netlist's instances are kept where the units match. Returns (units, stage 2), or SizingError when
    the power limit at the first corner comes first.
    """
    target = GAIN_FLOOR_DB + GAIN_MARGIN_DB
    for units in range(1, STAGE2_MAX_UNITS + 1):
        trial = with_gain_units(stage2, [1] * units)
        if trial.units("i1") == stage2.units("i1"):
            trial = stage2
        if channel_power(stage1, trial, corners[0]) > POWER_LIMIT:
            raise SizingError(f"stage 2 reaches {POWER_LIMIT * 1e6:g} uW at {corners[0].name} with {units} units "
                              f"before it reaches {target:g} dB and {NOISE_LIMIT * 1e9:g} nV/rtHz at every corner")
        if all(predicted_gain_db(stage1, trial, corner, around) >= target
               and noise_density(stage1, trial, corner, around) <= NOISE_LIMIT for corner in corners):
            return units, trial
    raise SizingError(f"no stage 2 up to {STAGE2_MAX_UNITS} units reaches {target:g} dB and "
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


def choose(stage1, stage2, margin_corners, noise_corners, around, skewed=()):
    """The procedure, starting from the netlist's stages; the loops and levels hold at the skewed corners too."""
    notes = []
    judged, floors = list(margin_corners) + list(skewed), margin_floors(margin_corners, skewed)

    # size stage 1 from the noise budget
    required, strengths = stage1_strengths(noise_corners)
    first = with_gain_units(stage1, strengths)

    # size stage 2 for the gain at the slow corner with its margin
    progress("sizing stage 2 for the gain floor")
    units, second = stage2_units(first, stage2, margin_corners, around)

    # bound the load by the differential margin and the bandwidth
    floor, ceiling = load_bounds(first, second, margin_corners, around, skewed)
    if floor is None or ceiling is None or floor > ceiling:
        raise SizingError(f"no output load keeps {MARGIN_DEG:g} degrees of differential margin and "
                          f"{BANDWIDTH_LIMIT / 1e6:g} MHz at every corner with {units} stage-2 units")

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
                       for corner in judged):
                    raise SizingError(f"the chosen estimators lose the {MARGIN_DEG:g}-degree differential margin")
                found[index] = pairing
            except SizingError as error:
                notes.append(f"with a {sides[index] * 1e6:g} um load, {error}")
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
    side, pairing, loaded = sides[high], found[high], with_load(around, sides[high])
    chosen1, chosen2 = pairing.stage1, pairing.stage2

    # check the whole choice against the gain, noise and power aims
    target = GAIN_FLOOR_DB + GAIN_MARGIN_DB
    for corner in margin_corners:
        if predicted_gain_db(chosen1, chosen2, corner, loaded) < target:
            raise SizingError(f"the choice misses {target:g} dB at {corner.name}")
        if noise_density(chosen1, chosen2, corner, loaded) > NOISE_LIMIT:
            raise SizingError(f"the choice misses {NOISE_LIMIT * 1e9:g} nV/rtHz at {corner.name}")
    if channel_power(chosen1, chosen2, margin_corners[0]) > POWER_LIMIT:
        raise SizingError(f"the choice draws more than {POWER_LIMIT * 1e6:g} uW at {margin_corners[0].name}")

    # say why the higher-ranked estimators were passed over
    words = {"margin": f"a {MARGIN_DEG:g}-degree margin", "outer loop": f"the outer loop's {OUTER_PEAK_DB:g} dB",
             "cm error": f"the output CM within {CM_ERROR_PCT:g}%",
             "stage-1 cm error": f"stage 1's CM within {CM_ERROR_PCT:g}%",
             "skewed cm error": f"the output CM within {SKEWED_CM_ERROR_PCT:g}% at the skewed corners",
             "skewed stage-1 cm error": f"stage 1's CM within {SKEWED_CM_ERROR_PCT:g}% at the skewed corners"}
    for label, rank, count, other in (("stage 1", pairing.rank1, pairing.count1, "with any stage 2"),
                                      ("stage 2", pairing.rank2, pairing.count2, "beside the chosen stage 1")):
        held = ", ".join(f"{number} by {words[name]}" for name, number in pairing.passed[label].most_common())
        notes.append(f"{label} takes candidate {rank + 1} of {count} that keep their own CM and margin"
                     + (f"; the higher-ranked ones {other} miss {held}" if held else ""))
    return Choice(chosen1, chosen2, side, required, floor, ceiling, notes)
