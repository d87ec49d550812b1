"""Small-signal model of the inverter stages and their loops."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from . import SizingError

# stage equations of "A Standard-Cell-Based CMFB for Fully Synthesizable OTAs", section 2


def differential_gain(gain, alpha):
    return gain / (1 + alpha)


def eps2(gain, lam):
    return 1 / (1 + (2 * lam + 1) / gain)


def eps4(gain, rho, beta):
    return 1 / (1 + (beta * rho + rho + 1) / gain)


def loop_factor(gain, alpha, lam, rho, beta):
    """D of equation 7; D - 1 is the DC gain of the CM loop."""
    return 1 + 2 * alpha * gain * lam * eps2(gain, lam) * rho * eps4(gain, rho, beta) / (1 + alpha)


def common_mode_gain(gain, alpha, lam, rho, beta):
    return gain / ((1 + alpha) * loop_factor(gain, alpha, lam, rho, beta))


def reference_gain(gain, alpha, lam, rho, beta):
    return (alpha * gain * beta * rho * eps4(gain, rho, beta)
            / ((1 + alpha) * loop_factor(gain, alpha, lam, rho, beta)))


def beta_for_bias(gain, lam):
    """Equation 10: the beta that makes the reference gain 1 at large CMRR."""
    return 2 * lam * eps2(gain, lam)


def offset_output(gain, alpha, lam, rho, beta, offsets, unit_g):
    """Output CM error of a stage from the inverter offset currents (equation 17).

    offsets holds the current of each position in A (i1 with its pair, i6 with its pair,
    i2 for both estimator inverters, i3, i4, i5, i7) and unit_g the G of one unit in S.
    The estimator term carries eps4 as well as eps2. The nodal solution of the CM half circuit
    shows it, and the printed equation leaves eps4 out.
    """
    e2, e4 = eps2(gain, lam), eps4(gain, rho, beta)
    g1 = unit_g * offsets["units_i1"]
    g3 = unit_g * offsets["units_i3"]
    g5 = unit_g * offsets["units_i5"]
    bracket = ((offsets["i1"] + offsets["i6"]) / (alpha * g1)
               + rho * e2 * e4 / g3 * (offsets["i2"] + offsets["i3"])
               - e4 / g5 * (offsets["i4"] + offsets["i5"] + offsets["i7"]))
    return alpha * gain / (loop_factor(gain, alpha, lam, rho, beta) * (1 + alpha)) * bracket


# linear networks


class Network:
    """Node admittances G + sC, with transconductances, solved by modified nodal analysis."""

    def __init__(self, nodes):
        self.nodes = list(nodes)
        self.index = {name: number for number, name in enumerate(self.nodes)}
        size = len(self.nodes)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))

    def _add(self, row, column, g, c):
        self.g[self.index[row], self.index[column]] += g
        self.c[self.index[row], self.index[column]] += c

    def shunt(self, node, g=0.0, c=0.0):
        self._add(node, node, g, c)

    def branch(self, first, second, g=0.0, c=0.0):
        self._add(first, first, g, c)
        self._add(second, second, g, c)
        self._add(first, second, -g, -c)
        self._add(second, first, -g, -c)

    def cross(self, first, second, g=0.0, c=0.0):
        """An element from first to the mirror node of second, in a differential half circuit."""
        self._add(first, first, g, c)
        self._add(second, second, g, c)
        self._add(first, second, g, c)
        self._add(second, first, g, c)

    def inverter(self, control, target, gm):
        """A transconductance that draws gm v(control) out of target."""
        self._add(target, control, gm, 0.0)

    def admittance(self, frequencies):
        s = 2j * np.pi * np.asarray(frequencies, float)
        return self.g[None, :, :] + s[:, None, None] * self.c[None, :, :]

    def loop_gain(self, frequencies, drive, load):
        """Loop gain across a break from drive to load, by voltage and current injection."""
        return loop_gains([(self, drive, load)], frequencies)[0]

    def response(self, frequencies, currents, node):
        """Complex voltage of one node over frequency for injected currents {node: A}."""
        y = self.admittance(frequencies)
        right = np.zeros((y.shape[0], len(self.nodes), 1), complex)
        for name, current in currents.items():
            right[:, self.index[name], 0] += current
        return np.linalg.solve(y, right)[:, self.index[node], 0]

    def solve(self, frequency, currents):
        """Complex node voltages at one frequency for injected currents {node: A}."""
        right = np.zeros(len(self.nodes), complex)
        for node, current in currents.items():
            right[self.index[node]] += current
        return dict(zip(self.nodes, np.linalg.solve(self.admittance([frequency])[0], right)))

    def dc_solve(self, currents):
        """Node voltages at DC for injected currents {node: A}."""
        right = np.zeros(len(self.nodes))
        for node, current in currents.items():
            right[self.index[node]] += current
        return dict(zip(self.nodes, np.linalg.solve(self.g, right)))


def loop_gains(breaks, frequencies):
    """Loop gains of [(network, drive, load)] of one size, solved together, as an array (break, frequency).

    Each break is injected as in the testbench: a voltage across it, then a current at its drive side.
    """
    sizes = {len(network.nodes) for network, _, _ in breaks}
    if len(sizes) != 1:
        raise SizingError("networks solved together must have the same number of nodes")
    size = sizes.pop()
    s = 2j * np.pi * np.asarray(frequencies, float)
    count = len(s)
    system = np.zeros((len(breaks), count, size + 1, size + 1), complex)
    right = np.zeros((len(breaks), count, size + 1, 2), complex)
    drives, loads = [], []
    for number, (network, drive, load) in enumerate(breaks):
        d, l = network.index[drive], network.index[load]
        system[number, :, :size, :size] = network.g[None] + s[:, None, None] * network.c[None]
        system[number, :, d, size] = 1.0
        system[number, :, l, size] = -1.0
        system[number, :, size, l] = 1.0
        system[number, :, size, d] = -1.0
        right[number, :, size, 0] = 1.0
        right[number, :, d, 1] = 1.0
        drives.append(d)
        loads.append(l)

    # inject a voltage across each break, and a current at its drive side, in one solve
    solution = np.linalg.solve(system, right)
    rows = np.arange(len(breaks))
    voltage_ratio = -solution[rows, :, drives, 0] / solution[rows, :, loads, 0]
    into_load = solution[:, :, size, 1]

    # combine both; this form stays finite for a break with no load
    return (voltage_ratio * (1 - into_load) - into_load) / (voltage_ratio * into_load + 1 + into_load)


@dataclass
class LoopFigures:
    dc_db: float
    crossover_hz: float
    margin_deg: float
    gain_margin_db: float


def loop_figures(frequencies, loop):
    """DC gain, the single 0 dB crossing and its phase margin of a negative-feedback loop gain."""
    frequencies = np.asarray(frequencies, float)
    loop = np.asarray(loop, complex)
    if len(frequencies) < 3 or np.any(np.diff(frequencies) <= 0):
        raise SizingError("a loop gain needs at least three rising frequencies")
    if not np.all(np.isfinite(loop)):
        raise SizingError("the loop gain holds nan or inf")
    if loop[0].real <= 0 or abs(loop[0].imag) > abs(loop[0].real):
        raise SizingError(f"the loop gain at {frequencies[0]:g} Hz is {loop[0]:.3g}, so the loop is not negative feedback there")

    # unwrap the phase so that -180.2 degrees never reads +179.8
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    log_f = np.log10(frequencies)
    above = magnitude > 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if magnitude[0] <= 1:
        raise SizingError(f"the loop gain is {20 * np.log10(magnitude[0]):.1f} dB at {frequencies[0]:g} Hz, so it has no crossover")
    if len(crossings) != 1:
        raise SizingError(f"the loop gain crosses 0 dB {len(crossings)} times, not once")

    # interpolate the crossover
    k = crossings[0]
    db = 20 * np.log10(magnitude)
    share = db[k] / (db[k] - db[k + 1])
    crossover = 10 ** (log_f[k] + share * (log_f[k + 1] - log_f[k]))
    margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])

    # find the gain margin
    gain_margin = float("inf")
    below = np.flatnonzero(phase <= -180)
    if len(below):
        j = below[0]
        if j == 0:
            gain_margin = -db[0]
        else:
            part = (phase[j - 1] + 180) / (phase[j - 1] - phase[j])
            gain_margin = -(db[j - 1] + part * (db[j] - db[j - 1]))
    return LoopFigures(float(db[0]), float(crossover), float(margin), float(gain_margin))


@dataclass
class LoopPeak:
    dc_db: float
    peak_db: float
    peak_hz: float


def loop_peak(frequencies, loop):
    """DC gain and the highest sampled magnitude of a loop gain, such as the outer CM loop's, which is positive
    feedback at DC."""
    frequencies = np.asarray(frequencies, float)
    loop = np.asarray(loop, complex)
    if len(frequencies) < 3 or np.any(np.diff(frequencies) <= 0):
        raise SizingError("a loop gain needs at least three rising frequencies")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise SizingError("the loop gain holds nan, inf or zero")
    db = 20 * np.log10(np.abs(loop))
    k = int(np.argmax(db))
    return LoopPeak(float(db[0]), float(db[k]), float(frequencies[k]))


# a loop with two lobes can sample its lower lobe highest, so every lobe this close to the highest is refined
LOBE_DB = 3.0


def network_peak(network, drive, load, grid):
    """The loop_peak of a network's loop gain, refined between the neighbours of each sampled lobe.

    A lightly damped loop can peak between grid points, 0.2 dB above the best of 40 points a decade,
    and more on a coarse grid, so every local maximum within LOBE_DB of the highest is refined.
    """
    grid = np.asarray(grid, float)
    loop = network.loop_gain(grid, drive, load)
    sampled = loop_peak(grid, loop)
    db = 20 * np.log10(np.abs(loop))
    padded = np.concatenate(([-np.inf], db, [-np.inf]))
    lobes = np.flatnonzero((db >= padded[:-2]) & (db >= padded[2:]) & (db >= sampled.peak_db - LOBE_DB))
    best = sampled
    for k in lobes:
        bounds = (np.log10(grid[max(k - 1, 0)]), np.log10(grid[min(k + 1, len(grid) - 1)]))
        found = minimize_scalar(lambda log_f: -abs(network.loop_gain([10 ** log_f], drive, load)[0]), bounds=bounds,
                                method="bounded", options={"xatol": 1e-6})
        refined_db = float(20 * np.log10(-found.fun))
        if refined_db > best.peak_db:
            best = LoopPeak(sampled.dc_db, refined_db, float(10 ** found.x))
    return best


def frequency_grid(start=1e3, stop=1e10, per_decade=20):
    count = int(round(np.log10(stop / start) * per_decade)) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)
