"""Predicted figures of the OTA in its channel."""

import math

import numpy as np

from . import SizingError
from scipy.optimize import brentq

from .model import frequency_grid, loop_figures, network_peak
from .stages import (DC_NODES, cells_of, channel_cm_network, closed_loop_gain, closed_network, common_mode_dc,
                     dc_first, dc_second, dm_network, effective_open_loop, loaded_stage2_gain, position_sigma,
                     stage_gains, thermal_density)

FINE_GRID = frequency_grid(1e3, 1e10, 40)
BANDWIDTH_GRID = frequency_grid(1e4, 1e9, 20)
GAIN_FREQUENCY = 1e4
NOISE_FREQUENCY = 1e5


def loops(stage1, stage2, corner, around, code="00", grid=FINE_GRID):
    """{name: (DC gain in dB, LoopFigures or None)} in a test code; None where the loop never reaches 0 dB."""
    found = {}
    for name, (network, drive, load) in (
            ("cm1", channel_cm_network(stage1, stage2, corner, around, "cm1", code)),
            ("cm2", channel_cm_network(stage1, stage2, corner, around, "cm2", code)),
            ("dm", (dm_network(stage1, stage2, corner, around), "z", "w"))):
        loop = network.loop_gain(grid, drive, load)
        dc_db = float(20 * np.log10(abs(loop[0])))
        found[name] = (dc_db, loop_figures(grid, loop) if np.any(np.abs(loop) > 1) else None)
    return found


def outer_loop(stage1, stage2, corner, around, code="00", grid=FINE_GRID):
    """DC gain and peak of the outer CM loop in a test code, broken at the output wire with both stage loops
    closed."""
    return network_peak(*channel_cm_network(stage1, stage2, corner, around, "outer", code), grid)


def gains(stage1, stage2, corner, around):
    """Stage gains, A0 with the network's loading, and the closed-loop gain at 10 kHz."""
    first, _ = stage_gains(stage1, stage2, corner)
    second = loaded_stage2_gain(stage2, corner, around)
    r_in = corner.r_in + around.source_r / 2
    effective = effective_open_loop(stage1, stage2, corner)
    if effective <= 0:
        raise SizingError(f"at {corner.name} the feed-forward through Rf exceeds the OTA's transconductance")
    network = closed_network(stage1, stage2, corner, around)
    closed = abs(network.solve(GAIN_FREQUENCY, {"x": 1 / r_in})["w"])
    return {"ad1": first, "ad2": second, "a0_db": 20 * np.log10(first * second),
            "a0_eff_db": 20 * np.log10(effective),
            "formula_gain_db": 20 * np.log10(closed_loop_gain(effective, corner.r_f, r_in)),
            "gain_db": 20 * np.log10(closed)}


def bandwidth(stage1, stage2, corner, around):
    """Frequency where the closed-loop gain first falls 3 dB under its value at 10 kHz, as in the ac testbench (Hz)."""
    network = closed_network(stage1, stage2, corner, around)
    drive = {"x": 1 / (corner.r_in + around.source_r / 2)}

    def below(frequency):
        return 20 * np.log10(abs(network.response([frequency], drive, "w")[0])) - reference + 3

    reference = 20 * np.log10(abs(network.response([GAIN_FREQUENCY], drive, "w")[0]))
    level = 20 * np.log10(np.abs(network.response(BANDWIDTH_GRID, drive, "w"))) - reference + 3
    falls = np.flatnonzero(level < 0)
    if not len(falls) or falls[0] == 0:
        raise SizingError(f"the closed-loop gain at {corner.name} has no -3 dB point between 10 kHz and 1 GHz")
    k = falls[0]
    found = brentq(lambda log_f: below(10 ** log_f), np.log10(BANDWIDTH_GRID[k - 1]), np.log10(BANDWIDTH_GRID[k]),
                   xtol=1e-6)
    return float(10 ** found)


def common_mode_error(stage1, stage2, corner, around):
    levels = common_mode_dc(stage1, stage2, corner, around)
    return {"cm_err_pct": (levels["stage2"] - corner.vref) / corner.vref * 100,
            "cm1_err_pct": (levels["stage1"] - corner.vref) / corner.vref * 100}


def mismatch_terms(table):
    """Area-scaled variance of one unit and the variance every instance draws once (V^2)."""
    rows = {int(strength): table.row("strength", strength) for strength in table.columns["strength"]}
    if sorted(rows) != [1, 4]:
        raise SizingError("the mismatch table needs rows for inv_1 and inv_4")
    instance = np.mean([(rows[k]["sigma_instance"] * 1e-3) ** 2 for k in (1, 4)])
    area = np.mean([(rows[1]["sigma_full"] * 1e-3) ** 2 - instance, 4 * ((rows[4]["sigma_full"] * 1e-3) ** 2 - instance)])
    if area <= 0:
        raise SizingError("the mismatch run gives no area term: inv_4 spreads as much as inv_1")
    return float(area), float(instance)


def offset_sigma(stage1, stage2, corner, around, area, instance):
    """Input-referred offset sigma at the source (V): the OTA's, times the noise gain over the signal gain."""
    ota = 0.0
    first_gain, _ = stage_gains(stage1, stage2, corner)
    for stage, scale in ((stage1, 1.0), (stage2, first_gain)):
        input_referred = 1 + 1 / corner.gain
        for gain_position, feedback_position in (("i1", "i6"), ("i1b", "i6b")):
            ratio = cells_of(stage, corner, feedback_position).g / cells_of(stage, corner, gain_position).g
            for position, weight in ((gain_position, 1.0), (feedback_position, ratio)):
                sigma = position_sigma(stage.positions[position], area, instance) * input_referred
                ota += (weight * sigma / scale) ** 2
    r_in = corner.r_in + around.source_r / 2
    return math.sqrt(ota) * (1 + r_in / corner.r_f)


# the node that each position drives in the DC half circuit of its stage
DRIVEN_NODE = {"i1": "o", "i1b": "o", "i6": "o", "i6b": "o", "i2": "c", "i2b": "c", "i3": "c", "i4": "f", "i5": "f",
               "i7": "f"}


def cm_sigma(stage1, stage2, corner, around, area, instance):
    """Sigma of the output CM error under mismatch, in % of vref, and each position's share of it.

    A trip-point shift d of a position of conductance G drives G d into the node that it drives. The
    output CM follows through the DC half circuit of common_mode_dc, each side of a pair drawing its own
    shift, and the positions add in power.
    """
    first, second = dc_first(stage1, corner, around), dc_second(stage2, corner)
    row = np.linalg.inv(first[0] + second[0])[DC_NODES.index("2o")]
    shares = {}
    for label, stage in (("s1", stage1), ("s2", stage2)):
        for position, strengths in stage.positions.items():
            sensitivity = row[DC_NODES.index(label[1] + DRIVEN_NODE[position])]
            spread = position_sigma(strengths, area, instance)
            shares[f"{label}_{position}"] = abs(sensitivity * cells_of(stage, corner, position).g * spread) \
                / corner.vref * 100
    return float(np.sqrt(sum(value ** 2 for value in shares.values()))), shares


def ota_noise(stage1, stage2, corner):
    """Input-referred noise density e_n of the OTA alone at 100 kHz (V/rtHz)."""
    first_gain, _ = stage_gains(stage1, stage2, corner)
    total = 0.0
    for stage, scale in ((stage1, 1.0), (stage2, first_gain)):
        for gain_position, feedback_position in (("i1", "i6"), ("i1b", "i6b")):
            gain_cell = cells_of(stage, corner, gain_position)
            feedback_cell = cells_of(stage, corner, feedback_position)
            total += (gain_cell.noise_current ** 2 + feedback_cell.noise_current ** 2) / (gain_cell.g * scale) ** 2
    return math.sqrt(total)


def noise_density(stage1, stage2, corner, around):
    """Input-referred noise density at 100 kHz against the differential source (V/rtHz).

    Every source is carried to the output by the closed half circuit and divided by the
    signal's path, so finite gain and the feed-forward through Rf are included.
    """
    network = closed_network(stage1, stage2, corner, around)
    r_in = corner.r_in + around.source_r / 2
    signal = abs(network.solve(NOISE_FREQUENCY, {"x": 1 / r_in})["w"])
    resistor_f = abs(network.solve(NOISE_FREQUENCY, {"x": 1.0, "w": -1.0})["w"])
    stage_output = abs(network.solve(NOISE_FREQUENCY, {"y": 1.0})["w"])
    core_output = abs(network.solve(NOISE_FREQUENCY, {"z": 1.0})["w"])

    # sum one side; the source and Rin share the signal's path
    side = (thermal_density(around.source_r / 2, corner.temp) ** 2 + thermal_density(corner.r_in, corner.temp) ** 2
            + (thermal_density(corner.r_f, corner.temp) / corner.r_f * resistor_f / signal) ** 2)
    for stage, gain in ((stage1, stage_output), (stage2, core_output)):
        for position in ("i1", "i6"):
            side += (cells_of(stage, corner, position).noise_current * gain / signal) ** 2
    return math.sqrt(2 * side)


def power_by_position(stage1, stage2, corner):
    """Supply power of each position once, and of bb_vref (W)."""
    parts = {}
    for label, stage in (("s1", stage1), ("s2", stage2)):
        for position in stage.positions:
            parts[f"{label}_{position}"] = cells_of(stage, corner, position).current * corner.vdd
    parts["vref"] = corner.vref_current * corner.vdd
    return parts
