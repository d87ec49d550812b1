"""Known-answer tests of the inverter curve and the operating point of a stage."""

import copy

import numpy as np
import pytest
from scipy.optimize import brentq

from sizing import SizingError
from sizing.netlist import Stage
from sizing.stages import InverterCurve, bias_scales, biased_cells, cells_of, operating_points
from sizing.tables import Table
from sizing_support import approx, synthetic_corner

TRIP = 0.41
SLOPE = 0.03
CURRENT = 0.5e-6
OUTPUT_G = 1e-6
COUNTS = {"i1": 8, "i1b": 8, "i6": 8, "i6b": 8, "i2": 6, "i2b": 6, "i3": 2, "i4": 2, "i5": 2, "i7": 5}


def exponential(vin, vout):
    """A subthreshold-like inverter: G = (2 I0 / s) cosh((vin - trip) / s), and a constant Go."""
    return CURRENT * (np.exp((TRIP - vin) / SLOPE) - np.exp((vin - TRIP) / SLOPE)) - OUTPUT_G * (vout - TRIP)


def curve_table(function, step=0.01, top=0.8, order="ij"):
    points = np.arange(0.0, top + step / 2, step)
    vin, vout = (grid.ravel() for grid in np.meshgrid(points, points, indexing=order))
    return Table("inverter_iv", {"vin": vin, "vout": vout, "current": function(vin, vout) * 1e6})


def stage(counts=COUNTS):
    return Stage("synthetic", {position: [1] * units for position, units in counts.items()})


def test_curve_gives_the_slopes_of_a_known_inverter():
    curve = InverterCurve(curve_table(exponential))
    for vin, vout in ((TRIP, TRIP), (0.45, 0.3), (0.38, 0.5)):
        expected = 2 * CURRENT / SLOPE * np.cosh((vin - TRIP) / SLOPE)
        assert curve.g(vin, vout) == approx(expected, rel=2e-3)
        assert curve.go(vin, vout) == approx(OUTPUT_G, rel=2e-3)
        assert curve.current(vin, vout) == approx(exponential(vin, vout), rel=1e-3, abs=1e-12)

    # the level where a falling balance crosses zero
    assert curve.level(lambda v: curve.current(v, TRIP)) == approx(TRIP, abs=1e-5)
    with pytest.raises(SizingError, match="no operating point"):
        curve.level(lambda v: 1.0)


def test_garbled_curve_tables_fail():
    table = curve_table(exponential)
    short = Table("inverter_iv", {name: values[:-1] for name, values in table.columns.items()})
    with pytest.raises(SizingError, match="no full grid"):
        InverterCurve(short)
    with pytest.raises(SizingError, match="walk the output voltage inside each input voltage"):
        InverterCurve(curve_table(exponential, order="xy"))


def test_operating_point_of_a_linear_inverter_matches_the_linear_model():
    # with constant G and Go every scale is 1, and the estimator node sits where the linear model puts it
    corner = synthetic_corner()
    unit = corner.unit
    corner.curve = InverterCurve(curve_table(lambda vin, vout: unit.g * (corner.trip - vin) - unit.go * (vout - corner.trip)))
    points = operating_points(stage(), corner)
    offset = corner.vref - corner.trip
    k = 12 * unit.g / (12 * unit.go + 2 * (unit.g + unit.go))
    assert points["i3"][0] - corner.trip == approx(-k * offset, rel=1e-4)
    assert points["i6"][0] - corner.trip == approx(-offset * (unit.g + 2 * unit.go) / unit.g, rel=1e-4)
    assert points["i7"] == (corner.vref, approx(points["i5"][0]))
    for position, (g, go) in bias_scales(stage(), corner).items():
        assert (g, go) == (approx(1.0, rel=1e-6), approx(1.0, rel=1e-6)), position


def test_scales_follow_the_operating_point():
    corner = synthetic_corner()
    corner.trip = TRIP
    corner.vref = TRIP - 0.007
    corner.curve = InverterCurve(curve_table(exponential))
    points = operating_points(stage(), corner)

    # by hand: I6 balances I1 on the output, and I2, I2' balance I3 on the estimator node
    feed = brentq(lambda v: exponential(v, corner.vref) + exponential(corner.vref, corner.vref), 0.0, 0.8)
    cm = brentq(lambda v: 12 * exponential(corner.vref, v) + 2 * exponential(v, v), 0.0, 0.8)
    print(f"feed {feed:.4f} V, estimator {cm:.4f} V")
    assert points["i5"][0] == approx(feed, abs=1e-5) and points["i3"][0] == approx(cm, abs=1e-5)
    assert cm - TRIP > 0.02

    scales = bias_scales(stage(), corner)
    for position, (vin, _) in points.items():
        assert scales[position][0] == approx(np.cosh((vin - TRIP) / SLOPE), rel=3e-3), position
    assert scales["i3"][0] > 1.3

    # a stage of other counts with the same ratios shares the scales, and the cells take them
    doubled = stage({position: 2 * units for position, units in COUNTS.items()})
    assert bias_scales(doubled, corner) is scales
    biased = biased_cells(stage(), corner, "i4")
    plain = cells_of(stage(), corner, "i4")
    assert biased.g == approx(plain.g * scales["i4"][0]) and biased.cin == plain.cin
    bare = copy.deepcopy(corner)
    bare.curve = None
    assert biased_cells(stage(), bare, "i4").g == plain.g
