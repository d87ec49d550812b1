"""Fits of the block runs to the model's parameters."""

import math

import numpy as np

from . import ModelError


def _checked(frequency, values, name, least=2):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or frequency.shape != values.shape:
        raise ModelError(f"{name}: frequency and values differ in shape")
    if len(frequency) < least:
        raise ModelError(f"{name}: {len(frequency)} points, at least {least} are needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise ModelError(f"{name}: a point is not finite")
    if np.any(frequency <= 0):
        raise ModelError(f"{name}: a frequency is not positive")
    return frequency, values


def poles(frequency, response, count, name="response"):
    """DC gain and real poles (Hz) of an all-pole response, from 1/H as a polynomial in jf."""
    frequency, response = _checked(frequency, response, name, count + 1)
    if np.any(response == 0):
        raise ModelError(f"{name}: the response is zero at a point")
    inverse = 1 / response

    # Solve the real coefficients of 1/H = c0 + c1 (jx) + ... with x = f / top, by least squares on both parts
    top = float(frequency.max())
    columns = np.column_stack([(1j * frequency / top) ** order for order in range(count + 1)])
    basis = np.vstack([columns.real, columns.imag]) / np.concatenate([np.abs(inverse)] * 2)[:, None]
    target = np.concatenate([inverse.real, inverse.imag]) / np.concatenate([np.abs(inverse)] * 2)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, target, rcond=None)
    if rank < count + 1:
        raise ModelError(f"{name}: the pole fit is singular")
    gain = 1 / coefficients[0]

    # Turn the polynomial into poles; each root of c0 + c1 x + ... is x = -p / top
    roots = np.roots(coefficients[::-1])
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots)) or np.any(roots.real >= 0):
        raise ModelError(f"{name}: the fit has no {count} real left-half-plane poles ({roots})")
    found = sorted(-roots.real * top)
    fitted = gain / np.prod([1 + 1j * frequency / pole for pole in found], axis=0)
    error = float(np.max(np.abs(fitted / response - 1)))
    return float(gain), [float(pole) for pole in found], error


def admittance(frequency, values, name="admittance"):
    """Conductance and capacitance of G + j 2 pi f C."""
    frequency, values = _checked(frequency, values, name)
    omega = 2 * math.pi * frequency
    conductance = float(np.mean(values.real))
    capacitance = float(np.sum(omega * values.imag) / np.sum(omega * omega))
    if conductance <= 0:
        raise ModelError(f"{name}: the conductance is {conductance:.4g} S, not positive")
    fitted = conductance + 1j * omega * capacitance
    return conductance, capacitance, float(np.max(np.abs(fitted / values - 1)))


def noise_corner(frequency, density, name="noise"):
    """White density (V/rtHz) and flicker corner (Hz) of S(f) = w^2 (1 + fc / f)."""
    frequency, density = _checked(frequency, density, name)
    if np.any(density <= 0):
        raise ModelError(f"{name}: a density is not positive")
    power = density**2
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency])
    (white, flicker), _, rank, _ = np.linalg.lstsq(basis / power[:, None], np.ones_like(power), rcond=None)
    if rank < 2:
        raise ModelError(f"{name}: the noise fit is singular")
    if white <= 0:
        raise ModelError(f"{name}: the white level fits to {white:.4g} V^2/Hz")
    corner = max(float(flicker / white), 0.0)
    fitted = np.sqrt(white * (1 + corner / frequency))
    return math.sqrt(white), corner, float(np.max(np.abs(fitted / density - 1)))


def cubic(output, needed, span, name="transfer"):
    """Inverse transfer needed = (output + k3 output^3) / gain + c0 + c2 output^2 over |output| <= span.

    Returns gain, k3 (1/V^2) and the input at zero output.
    """
    output = np.asarray(output, dtype=float)
    needed = np.asarray(needed, dtype=float)
    if output.ndim != 1 or output.shape != needed.shape:
        raise ModelError(f"{name}: the columns differ in shape")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(needed))):
        raise ModelError(f"{name}: a point is not finite")
    if output.min() > -span or output.max() < span:
        raise ModelError(f"{name}: the output spans {output.min():.4g} to {output.max():.4g} V, "
                         f"less than +-{span:g} V")
    inside = np.abs(output) <= span
    if np.count_nonzero(inside) < 8:
        raise ModelError(f"{name}: {np.count_nonzero(inside)} points within +-{span:g} V, at least 8 are needed")
    c3, c2, c1, c0 = np.polyfit(output[inside], needed[inside], 3)
    if c1 <= 0:
        raise ModelError(f"{name}: the slope at zero output is {c1:.4g}, so the gain is not positive")
    return float(1 / c1), float(c3 / c1), float(c0)


def crossing(swept, output, name="transfer"):
    """Input at which the output crosses zero, rising."""
    swept = np.asarray(swept, dtype=float)
    output = np.asarray(output, dtype=float)
    rising = np.flatnonzero((output[:-1] < 0) & (output[1:] >= 0))
    if len(rising) != 1:
        raise ModelError(f"{name}: the output crosses zero rising {len(rising)} times, once was expected")
    at = rising[0]
    return float(swept[at] - output[at] * (swept[at + 1] - swept[at]) / (output[at + 1] - output[at]))


def closed_loop_gain(parameters, source_r=0.0):
    """DC differential gain of the model from a source of source_r, by nodal analysis of both sides."""
    rin_p = parameters["rin_p"] + source_r / 2
    rin_m = parameters["rin_m"] + source_r / 2
    rf_p, rf_m = parameters["rf_p"], parameters["rf_m"]
    gain = parameters["a1"] * parameters["gm2"] / 2
    go2, gcm = parameters["go2"] / 2, parameters["gcm"] / 2

    # Solve ip, im, outp and outm for a differential source of 1 V, each side's Rf from the other output
    matrix = np.array([
        [1 / rin_p + 1 / rf_p, 0.0, 0.0, -1 / rf_p],
        [0.0, 1 / rin_m + 1 / rf_m, -1 / rf_m, 0.0],
        [-gain, gain - 1 / rf_m, 1 / rf_m + go2 + gcm, gcm - go2],
        [gain - 1 / rf_p, -gain, gcm - go2, 1 / rf_p + go2 + gcm],
    ])
    source = np.array([0.5 / rin_p, -0.5 / rin_m, 0.0, 0.0])
    try:
        _, _, outp, outm = np.linalg.solve(matrix, source)
    except np.linalg.LinAlgError:
        raise ModelError("the model's network is singular at DC") from None
    return float(outp - outm)
