"""Known-answer tests of the model's fits."""

import math

import numpy as np
import pytest

from model import ModelError
from model.fit import admittance, closed_loop_gain, crossing, cubic, noise_corner, poles

FREQUENCY = np.logspace(3, 8, 51)


def db(value):
    return 20 * math.log10(value)


# poles

def test_one_pole_gives_gain_and_pole():
    response = 8.5 / (1 + 1j * FREQUENCY / 2.2e6)
    gain, found, error = poles(FREQUENCY, response, 1)
    print(f"one pole: gain {gain:.6g}, pole {found[0]:.6g} Hz, error {error:.2g}")
    assert gain == pytest.approx(8.5, rel=1e-9)
    assert found[0] == pytest.approx(2.2e6, rel=1e-9)
    assert error < 1e-9


def test_two_poles_come_out_in_rising_order():
    response = 120 / ((1 + 1j * FREQUENCY / 3e6) * (1 + 1j * FREQUENCY / 15e3))
    gain, found, error = poles(FREQUENCY, response, 2)
    print(f"two poles: gain {gain:.6g}, poles {found[0]:.6g} and {found[1]:.6g} Hz")
    assert gain == pytest.approx(120, rel=1e-9)
    assert found == pytest.approx([15e3, 3e6], rel=1e-9)
    assert error < 1e-9


def test_one_pole_fit_reports_a_second_pole_as_error():
    response = 10 / ((1 + 1j * FREQUENCY / 1e6) * (1 + 1j * FREQUENCY / 2e6))
    keep = FREQUENCY <= 1e6
    _, _, error = poles(FREQUENCY[keep], response[keep], 1)
    assert error > 0.05


def test_complex_poles_are_refused():
    response = 1 / (1 - (FREQUENCY / 1e6) ** 2 + 1j * 0.2 * FREQUENCY / 1e6)
    with pytest.raises(ModelError, match="real left-half-plane"):
        poles(FREQUENCY, response, 2)


def test_garbled_response_is_refused():
    response = 5 / (1 + 1j * FREQUENCY / 1e6)
    response[7] = np.nan
    with pytest.raises(ModelError, match="not finite"):
        poles(FREQUENCY, response, 1)
    with pytest.raises(ModelError, match="differ in shape"):
        poles(FREQUENCY, response[:-1], 1)
    with pytest.raises(ModelError, match="at least 2"):
        poles(FREQUENCY[:1], response[:1], 1)


# admittance

def test_admittance_gives_conductance_and_capacitance():
    values = 1.66e-6 + 2j * math.pi * FREQUENCY * 268e-15
    conductance, capacitance, error = admittance(FREQUENCY, values)
    assert conductance == pytest.approx(1.66e-6, rel=1e-12)
    assert capacitance == pytest.approx(268e-15, rel=1e-12)
    assert error < 1e-12


def test_negative_conductance_is_refused():
    with pytest.raises(ModelError, match="not positive"):
        admittance(FREQUENCY, -1e-6 + 2j * math.pi * FREQUENCY * 1e-13)


# noise

def test_noise_density_gives_white_level_and_flicker_corner():
    frequency = np.logspace(2, 6, 21)
    density = 6.4e-9 * np.sqrt(1 + 1.9e6 / frequency)
    white, corner, error = noise_corner(frequency, density)
    print(f"noise: white {white * 1e9:.4f} nV/rtHz, corner {corner:.6g} Hz")
    assert white == pytest.approx(6.4e-9, rel=1e-6)
    assert corner == pytest.approx(1.9e6, rel=1e-6)
    assert error < 1e-6


def test_white_noise_has_no_corner():
    frequency = np.logspace(2, 6, 21)
    white, corner, _ = noise_corner(frequency, np.full_like(frequency, 40e-9))
    assert white == pytest.approx(40e-9, rel=1e-9)
    assert corner == pytest.approx(0, abs=1e-6)


def test_non_positive_density_is_refused():
    frequency = np.logspace(2, 6, 21)
    density = np.full_like(frequency, 40e-9)
    density[3] = 0
    with pytest.raises(ModelError, match="not positive"):
        noise_corner(frequency, density)


# cubic and offset

def test_cubic_gives_gain_and_third_order_coefficient():
    output = np.linspace(-0.6, 0.6, 241)
    needed = (output + 0.13 * output**3) / 79 + 2e-4 + 0.01 * output**2
    gain, k3, at_zero = cubic(output, needed, 0.25)
    print(f"cubic: gain {gain:.6g}, k3 {k3:.6g} /V^2")
    assert gain == pytest.approx(79, rel=1e-9)
    assert k3 == pytest.approx(0.13, rel=1e-6)
    assert at_zero == pytest.approx(2e-4, rel=1e-6)


def test_cubic_needs_the_whole_span():
    output = np.linspace(-0.2, 0.6, 161)
    with pytest.raises(ModelError, match="less than"):
        cubic(output, output / 50, 0.25)


def test_cubic_refuses_a_falling_transfer():
    output = np.linspace(-0.6, 0.6, 241)
    with pytest.raises(ModelError, match="not positive"):
        cubic(output, -output / 50, 0.25)


def test_crossing_is_interpolated():
    swept = np.linspace(-0.01, 0.01, 201)
    assert crossing(swept, 80 * (swept - 1.234e-3)) == pytest.approx(1.234e-3, rel=1e-9)


def test_crossing_must_be_single_and_rising():
    swept = np.linspace(-0.01, 0.01, 201)
    with pytest.raises(ModelError, match="0 times"):
        crossing(swept, -80 * swept)
    with pytest.raises(ModelError, match="2 times"):
        crossing(swept, np.sin(2 * math.pi * (swept + 0.0025) / 0.01))


# closed-loop gain

def network(rin=50e3, rf=100e3, **changes):
    parameters = {"rin_p": rin, "rin_m": rin, "rf_p": rf, "rf_m": rf,
                  "a1": 10.0, "gm2": 1e-3, "go2": 50e-6, "gcm": 1e-3}
    return parameters | changes


def test_ideal_ota_gives_rf_over_rin():
    parameters = network(a1=1e6)
    assert closed_loop_gain(parameters, 1e3) == pytest.approx(100 / 50.5, rel=1e-5)


def test_stage_conductance_far_under_one_over_rf():
    # Slow-corner figures: go2 is a sixth of 1/Rf, so a gain measured with Rf + Rin as the load reads high.
    rin, rf, source_r = 54.76e3, 109.5e3, 1e3
    a1, gm2, go2 = 10.15, 17.27e-6, 1.66e-6
    parameters = network(rin, rf, a1=a1, gm2=gm2, go2=go2)
    transconductance = a1 * gm2
    loaded = (transconductance - 1 / rf) / (go2 + 1 / rf)
    ideal = rf / (rin + source_r / 2)
    expected = ideal / (1 + (1 + ideal) / loaded)
    found = closed_loop_gain(parameters, source_r)
    print(f"slow case: loaded gain {loaded:.4g}, closed loop {db(found):.4f} dB, expected {db(expected):.4f} dB")
    assert found == pytest.approx(expected, rel=1e-9)
    assert db(found) == pytest.approx(4.40, abs=0.01)

    series = transconductance / (go2 + 1 / (rf + rin))
    assert db(ideal / (1 + (1 + ideal) / series)) - db(found) > 0.3


def test_one_side_short_of_one_rf_unit():
    # One Rf unit missing on the ip side: Vx = (Rf_p - Rf_m) / (2 (Rf_p + Rf_m + 2 Rin')) of the input.
    rin_source = 50.5e3
    rf_p, rf_m = 50e3, 100e3
    parameters = network(rf_p=rf_p, rf_m=rf_m, a1=1e6, gcm=1e3)
    virtual = (rf_p - rf_m) / (2 * (rf_p + rf_m + 2 * rin_source))
    expected = (rf_p * (0.5 - virtual) + rf_m * (0.5 + virtual)) / rin_source
    found = closed_loop_gain(parameters, 1e3)
    print(f"one Rf unit missing: {found:.6g}, expected {expected:.6g}")
    assert found == pytest.approx(expected, rel=1e-5)
    assert found == pytest.approx(1.3865, abs=1e-3)
