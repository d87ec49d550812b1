"""Known-answer tests of the stage equations and the loop model."""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from sizing import SizingError
from sizing.model import (Network, beta_for_bias, common_mode_gain, differential_gain, eps2, eps4,
                          loop_figures, loop_factor, offset_output, reference_gain)
from sizing.netlist import Stage
from sizing.stages import cm_network, stage_equations
from sizing_support import GRID, approx, synthetic_corner



def synthetic_stage(i2=3, i3=2, i4=2, i5=2, i7=5, gain_units=8):
    counts = {"i1": gain_units, "i1b": gain_units, "i6": gain_units, "i6b": gain_units, "i2": i2, "i2b": i2,
              "i3": i3, "i4": i4, "i5": i5, "i7": i7}
    return Stage("synthetic", {position: [1] * units for position, units in counts.items()})


def test_stage_equations_of_a_known_inverter():
    # A = 20 from G = 20 uS and Go = 1 uS; lambda 1.5, rho 1, beta 2.5
    gain = synthetic_corner().gain
    assert gain == approx(20.0)
    assert differential_gain(gain, 1.0) == approx(10.0)
    assert eps2(gain, 1.5) == approx(1 / 1.2)
    assert eps4(gain, 1.0, 2.5) == approx(1 / 1.225)
    d = loop_factor(gain, 1.0, 1.5, 1.0, 2.5)
    assert d == approx(1 + 20 * 1.5 / 1.2 / 1.225)
    assert common_mode_gain(gain, 1.0, 1.5, 1.0, 2.5) == approx(10 / d)
    assert reference_gain(gain, 1.0, 1.5, 1.0, 2.5) == approx(10 * 2.5 / 1.225 / d)


def test_beta_condition_biases_the_stage():
    assert beta_for_bias(20.0, 1.5) == approx(2.5)
    assert beta_for_bias(20.0, 1.0) == approx(2 / 1.15)

    # at large A the reference gain of eq. 10's beta tends to 1
    big = 1e6
    assert reference_gain(big, 1.0, 1.5, 1.0, beta_for_bias(big, 1.5)) == approx(1.0, abs=1e-4)
    assert reference_gain(20.0, 1.0, 1.5, 1.0, beta_for_bias(20.0, 1.5)) < 0.97


def test_cm_loop_network_matches_equation_7():
    corner = synthetic_corner()
    network = cm_network(synthetic_stage(), corner, 0.0, 0.0)
    d = loop_factor(20.0, 1.0, 1.5, 1.0, 2.5)
    loop = network.loop_gain([1.0], "f", "g")[0]
    assert loop.real == approx(d - 1, rel=1e-6)
    assert abs(loop.imag) < 1e-3


def half_circuit_offset(gain, lam, rho, beta, current):
    """Solve the CM half circuit with an offset current per unit, all inputs at zero."""
    g, go = 1.0, 1.0 / gain
    network = Network(["o", "c", "f"])
    network.inverter("f", "o", 1 * g)
    network.shunt("o", 2 * go)
    network.inverter("o", "c", 2 * lam * g)
    network.shunt("c", 2 * lam * go + g + go)
    network.inverter("c", "f", rho * g)
    network.shunt("f", rho * go + g + go + beta * rho * go)
    injected = {"o": 2 * current, "c": (2 * lam + 1) * current, "f": (rho + 1 + beta * rho) * current}
    return network.dc_solve(injected)["o"]


def test_offset_equation_carries_eps4_on_the_estimator_term():
    gain, lam, rho, beta, current = 20.0, 1.5, 1.0, 2.5, 1e-3
    offsets = {"i1": current, "i6": current, "i2": 2 * lam * current, "i3": current, "i4": rho * current,
               "i5": current, "i7": beta * rho * current, "units_i1": 1, "units_i3": 1, "units_i5": 1}
    nodal = half_circuit_offset(gain, lam, rho, beta, current)
    assert offset_output(gain, 1.0, lam, rho, beta, offsets, 1.0) == approx(nodal, rel=1e-9)

    # the printed form, without eps4 on that term, misses the nodal solution
    e2, e4 = eps2(gain, lam), eps4(gain, rho, beta)
    printed = (gain / (2 * loop_factor(gain, 1.0, lam, rho, beta))
               * (2 * current + rho * e2 * (2 * lam + 1) * current - e4 * (rho + 1 + beta * rho) * current))
    assert abs(printed - nodal) > 0.05 * abs(nodal)


def test_stage_error_follows_the_trip_point():
    corner = synthetic_corner()
    stage = synthetic_stage()

    # trip 10 mV above vdd/2, input CM at vref: the error is (A_R - A_c - 1)(vref - trip)
    figures = stage_equations(stage, corner, 0.4)
    expected = (figures["ar"] - figures["ac"] - 1) * (0.4 - 0.41)
    assert figures["error_v"] == approx(expected, rel=1e-9)
    assert figures["error_v"] > 0

    # the stage inverts its input CM: 20 mV up at the input moves the output down by A_c times that
    raised = stage_equations(stage, corner, 0.42)
    assert raised["error_v"] - figures["error_v"] == approx(-figures["ac"] * 0.02, rel=1e-9)


def three_pole_network(gain, poles_hz, load_pole_hz=None):
    network = Network(["o", "c", "f", "g"])
    for node, pole in zip("ocf", poles_hz):
        network.shunt(node, 1e-6, 1e-6 / (2 * math.pi * pole))
    if load_pole_hz:
        network.shunt("g", 0.0, 1e-6 / (2 * math.pi * load_pole_hz))
    network.inverter("g", "o", gain * 1e-6)
    network.inverter("o", "c", 1e-6)
    network.inverter("c", "f", 1e-6)
    return network


def hand_figures(gain, poles_hz):
    def magnitude(frequency):
        return gain / math.prod(math.hypot(1, frequency / pole) for pole in poles_hz)

    crossover = brentq(lambda frequency: magnitude(frequency) - 1, 1.0, 1e11)
    margin = 180 - sum(math.degrees(math.atan(crossover / pole)) for pole in poles_hz)
    return crossover, margin


def test_three_real_poles_give_the_hand_crossover_and_margin():
    # poles at 1, 10 and 100 MHz with the gain that puts the crossover at 5 MHz
    poles = (1e6, 1e7, 1e8)
    gain = math.sqrt(1 + 25) * math.sqrt(1 + 0.25) * math.sqrt(1 + 0.0025)
    figures = loop_figures(GRID, three_pole_network(gain, poles).loop_gain(GRID, "f", "g"))
    print(f"three poles: {figures}")
    assert figures.dc_db == approx(20 * math.log10(gain), abs=1e-3)
    assert figures.crossover_hz == approx(5e6, rel=1e-3)
    assert figures.margin_deg == approx(180 - math.degrees(math.atan(5) + math.atan(0.5) + math.atan(0.05)),
                                               abs=0.05)
    assert figures.margin_deg == approx(71.88, abs=0.05)


def test_loaded_break_adds_its_capacitance_to_the_feed():
    # the gates past the break hold as much as the feed node, so the feed pole halves
    gain = 8.0
    figures = loop_figures(GRID, three_pole_network(gain, (1e6, 1e7, 1e8), 1e8).loop_gain(GRID, "f", "g"))
    crossover, margin = hand_figures(gain, (1e6, 1e7, 5e7))
    assert figures.crossover_hz == approx(crossover, rel=1e-3)
    assert figures.margin_deg == approx(margin, abs=0.05)


def test_unstable_loop_reads_a_negative_margin():
    poles = (1e6, 1e7, 1e8)
    gain = 300.0
    figures = loop_figures(GRID, three_pole_network(gain, poles).loop_gain(GRID, "f", "g"))
    crossover, margin = hand_figures(gain, poles)
    assert margin < 0
    assert figures.margin_deg == approx(margin, abs=0.1)
    assert figures.gain_margin_db < 0


def test_unreadable_loops_fail():
    frequency = GRID
    s = 2j * math.pi * frequency
    single = 10 / (1 + s / (2 * math.pi * 1e6))
    with pytest.raises(SizingError, match="no crossover"):
        loop_figures(frequency, single / 20)
    with pytest.raises(SizingError, match="not negative feedback"):
        loop_figures(frequency, -single)

    # a resonance that lifts the gain back over 0 dB after the crossover
    wn = 2 * math.pi * 1e8
    peaked = single * wn ** 2 / (s ** 2 + s * wn / 50 + wn ** 2)
    with pytest.raises(SizingError, match="crosses 0 dB 3 times"):
        loop_figures(frequency, peaked)
    with pytest.raises(SizingError, match="nan or inf"):
        loop_figures(frequency, np.where(frequency > 1e8, np.nan, single))


def test_cross_element_ties_a_node_to_the_mirror_of_another():
    # a and b each grounded by 1 S, 0.5 S to the mirror of b, 1 A into a
    network = Network(["a", "b"])
    network.shunt("a", 1.0)
    network.shunt("b", 1.0)
    network.cross("a", "b", g=0.5)
    solution = network.dc_solve({"a": 1.0})
    assert solution["a"] == approx(0.75)
    assert solution["b"] == approx(-0.25)


def test_stage2_gates_show_their_miller_capacitance():
    from sizing.stages import Surroundings, dm_network
    corner = synthetic_corner()
    for cell in corner.cells.values():
        cell.cmiller = 0.5 * cell.cin
    around = Surroundings(1e3, 1e-12, 0.0, 0.0, 0.0)
    first, second = synthetic_stage(gain_units=16), synthetic_stage(gain_units=4)
    network = dm_network(first, second, corner, around)

    # capacitance seen at the stage-1 output at 1 kHz; I1's Miller capacitance returns through G1 Rin'
    frequency = 1e3
    admittance = 1 / network.solve(frequency, {"y": 1.0})["y"]
    seen = admittance.imag / (2 * math.pi * frequency)
    unit = corner.unit
    stage2_gain = 4 * unit.g / (8 * unit.go)
    grounded = 32 * unit.cout - 16 * unit.cmiller + 3 * unit.cin + 4 * (unit.cin - unit.cmiller)
    through_input = 16 * unit.g * (50e3 + 500)
    expected = grounded + 16 * unit.cmiller * (1 + through_input) + 4 * unit.cmiller * (1 + stage2_gain)
    assert seen == approx(expected, rel=0.01)


def test_bus_gate_moves_the_estimator_pole():
    from sizing.stages import Surroundings, channel_cm_network
    corner = synthetic_corner()
    around = Surroundings(1e3, 1e-12, 20e-15, 10e-15, 10e-15)
    first, second = synthetic_stage(), synthetic_stage(i2=2, i4=1, i5=1, i7=2, gain_units=4)
    assert corner.bus_cm1 == approx(19e-15) and corner.bus_cm2 == approx(13e-15)

    # estimator node: 2 I2 Go + I3 (G + Go) against 2 I2 Cout + I3 (Cin + Cout) + I4 Cin and the bus gate
    frequency = 1e8
    for broken, node, conductance, capacitance, bus in (("cm1", "1c", 48e-6, 20e-15, 19e-15),
                                                         ("cm2", "2c", 46e-6, 15e-15, 13e-15)):
        network = channel_cm_network(first, second, corner, around, broken)[0]
        admittance = 1 / network.solve(frequency, {node: 1.0})[node]
        pole = admittance.real / (admittance.imag / (2 * math.pi * frequency)) / (2 * math.pi)
        bare = conductance / (2 * math.pi * capacitance)
        print(f"estimator pole {pole / 1e6:.1f} MHz, {bare / 1e6:.1f} MHz without the bus")
        assert admittance.real == approx(conductance, rel=1e-6)
        assert admittance.imag / (2 * math.pi * frequency) == approx(capacitance + bus, rel=1e-6)
        assert pole == approx(bare * capacitance / (capacitance + bus), rel=1e-6)

    # stage 1's loop: output, estimator with the bus, and feed with the I6 gates past the break
    gain = (320 / 32) * (120 / 48) * (40 / 49)
    poles = (32e-6 / (2 * math.pi * 96e-15), 48e-6 / (2 * math.pi * 39e-15), 49e-6 / (2 * math.pi * 49.5e-15))
    network, drive, load = channel_cm_network(first, second, corner, around, "cm1")
    assert (drive, load) == ("1f", "1g")
    loop = network.loop_gain(GRID, drive, load)
    figures = loop_figures(GRID, loop)
    crossover, margin = hand_figures(gain, poles)
    print(f"stage-1 CM loop with the bus: {figures.margin_deg:.2f} degrees, hand {margin:.2f}")
    assert abs(loop[0]) == approx(gain, rel=1e-4)
    assert figures.crossover_hz == approx(crossover, rel=1e-3)
    assert figures.margin_deg == approx(margin, abs=0.05)

    # without the bus the estimator pole doubles and the margin grows by more than 5 degrees
    unloaded = loop_figures(GRID, cm_network(first, corner, 0.0, 36e-15).loop_gain(GRID, "f", "g"))
    assert unloaded.margin_deg - figures.margin_deg > 5.0
