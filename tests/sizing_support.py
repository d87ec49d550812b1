"""Shared inputs of the sizing tests"""

from pathlib import Path

import numpy as np
import pytest

from sizing import SizingError, procedure
from sizing.model import frequency_grid, loop_gains
from sizing.predict import common_mode_error
from sizing.stages import TEST_CODES, channel_cm_network, corner_from_tables
from sizing.tables import read_table

CASES = Path(__file__).parent / "cases"
GRID = frequency_grid(1e3, 1e10, 40)


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its 1e-12 absolute floor, which would pass any femtofarad."""
    return pytest.approx(expected, rel=rel, abs=abs)


def synthetic_corner():
    unit = read_table(CASES / "sizing_unit_synthetic.txt", "inverter_unit")
    passives = read_table(CASES / "sizing_passives_synthetic.txt", "passives")
    return corner_from_tables("synthetic", unit, passives, 27, 0.4)


def injection_files(folder, network, drive="f", load="g", name="cm1"):
    """Write what the testbench's two injection runs across a break would record."""
    y = network.admittance(GRID)
    d, l = network.index[drive], network.index[load]
    size = len(network.nodes)
    voltage_ratio, into_load = [], []
    for matrix in y:
        system = np.zeros((size + 1, size + 1), complex)
        system[:size, :size] = matrix
        system[d, size], system[l, size], system[size, l], system[size, d] = 1, -1, 1, -1
        solution = np.linalg.solve(system, np.eye(size + 1)[size])
        voltage_ratio.append(-solution[d] / solution[l])
        solution = np.linalg.solve(system, np.eye(size + 1)[d])
        into_load.append(solution[size])
    for vector_name, vector, suffix in (("tv", voltage_ratio, "voltage"), ("into_load", into_load, "current")):
        rows = [f" frequency re_{vector_name} im_{vector_name}"]
        rows += [f" {f:.12e} {v.real:.12e} {v.imag:.12e}" for f, v in zip(GRID, vector)]
        (folder / f"{name}_{suffix}.txt").write_text("\n".join(rows) + "\n")


def hand_error(corner, n2, n3, n4, n5, n7):
    """Own CM error in % of vref of a stage of inv_1 units with alpha = 1, its input and I7 at vref.

    By hand from the three node equations: with f = n5 + (n4 + n5 + n7) / A on feed and the estimator's
    gain k = 2 lambda eps2, the output moves (n7 - f) / (n4 k + 2 f / A) times vref - trip from the
    trip point, whatever the gain units.
    """
    gain = corner.unit.g / corner.unit.go
    lam = n2 / n3
    k = 2 * lam / (1 + (2 * lam + 1) / gain)
    f = n5 + (n4 + n5 + n7) / gain
    offset = corner.vref - corner.trip
    return (offset * (n7 - f) / (n4 * k + 2 * f / gain) - offset) / corner.vref * 100


def hand_reference(corners, n2, n3, n4, n5):
    """The I7 count from 1 to RATIO_MAX n5 whose worst own error over the corners is least."""
    counts = range(1, procedure.RATIO_MAX * n5 + 1)
    return min(counts, key=lambda n7: max(abs(hand_error(corner, n2, n3, n4, n5, n7)) for corner in corners))


# single-stage rules, for searches of one stage beside a fixed other stage


def margin_rule(loop_of):
    """The stage's own CM loop keeps the procedure's margin; loop_of(trial, corner) gives (network, drive, load)."""
    def margins(trial, corners):
        breaks = [loop_of(trial, corner) for corner in corners]
        return [procedure.margin_of(loop) for loop in loop_gains(breaks, procedure.SCREEN_GRID)]

    return procedure.Rule("margin", f"{procedure.MARGIN_DEG:g} degrees of CM-loop margin", margins,
                          low=procedure.MARGIN_DEG)


def outer_rule(outer_of, codes=TEST_CODES):
    """The outer CM loop keeps the procedure's bound in every code; outer_of(trial, corner, code) gives the break.
    The worst code of each corner is returned."""
    def worst(trial, corners):
        breaks = [outer_of(trial, corner, code) for corner in corners for code in codes]
        peaks = procedure.screened_peaks(breaks, procedure.OUTER_PEAK_DB)
        return [max(peaks[number * len(codes):(number + 1) * len(codes)]) for number in range(len(corners))]

    return procedure.Rule("outer loop", f"the outer CM loop at {procedure.OUTER_PEAK_DB:g} dB", worst,
                          high=procedure.OUTER_PEAK_DB)


def level_rule(error_of, corners=None):
    """The output CM error keeps the procedure's bound; error_of(trial, corner) gives it in % of vref."""
    return procedure.Rule("cm error", f"the output CM within {procedure.CM_ERROR_PCT:g}%",
                          lambda trial, corners: [abs(error_of(trial, corner)) for corner in corners],
                          high=procedure.CM_ERROR_PCT, corners=corners)


def stage_rules(number, other, around, names=("margin", "cm error", "outer loop"), codes=TEST_CODES):
    """The named rules for trials of stage number (1 or 2) beside the other stage."""
    def pair(trial):
        return (trial, other) if number == 1 else (other, trial)

    found = {
        "margin": margin_rule(lambda trial, corner: channel_cm_network(*pair(trial), corner, around, f"cm{number}")),
        "cm error": level_rule(lambda trial, corner: common_mode_error(*pair(trial), corner, around)["cm_err_pct"]),
        "outer loop": outer_rule(lambda trial, corner, code: channel_cm_network(*pair(trial), corner, around,
                                                                                "outer", code), codes),
    }
    return [found[name] for name in names]


def choose_estimator(stage, corners, rules):
    """The best-ranked estimator that keeps the rules."""
    found = procedure.ranked(stage, corners, rules)
    if not found:
        raise SizingError("no estimator keeps the rules")
    return found[0]


def estimator_counts(stage):
    return tuple(stage.units(position) for position in procedure.ESTIMATOR_POSITIONS)


def peak_db(network, drive, load, bound):
    """The procedure's screened peak of one loop, judged against bound."""
    return procedure.screened_peaks([(network, drive, load)], bound)[0]
