"""Known-answer tests of the testbench post-processing."""

import math

import numpy as np
import pytest

from sizing import SizingError
from sizing.model import Network, frequency_grid, loop_figures
from sizing.simulate import double_injection, settled_figures
from sizing_support import injection_files

GRID = frequency_grid(1e3, 1e10, 40)


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its 1e-12 absolute floor, which would pass any femtofarad."""
    return pytest.approx(expected, rel=rel, abs=abs)


def loaded_three_poles():
    # poles at 1, 10 and 100 MHz; the gates past the break halve the feed pole
    network = Network(["o", "c", "f", "g"])
    for node, pole in zip("ocf", (1e6, 1e7, 1e8)):
        network.shunt(node, 1e-6, 1e-6 / (2 * math.pi * pole))
    network.shunt("g", 0.0, 1e-6 / (2 * math.pi * 1e8))
    network.inverter("g", "o", 8e-6)
    network.inverter("o", "c", 1e-6)
    network.inverter("c", "f", 1e-6)
    return network


def test_double_injection_files_give_the_hand_margin(tmp_path):
    injection_files(tmp_path, loaded_three_poles())
    frequency, loop = double_injection(tmp_path, "cm1")
    figures = loop_figures(frequency, loop)

    # 8 over poles at 1, 10 and 50 MHz
    assert abs(loop[0]) == approx(8.0, rel=1e-6)
    crossover = figures.crossover_hz
    hand = 8 / math.prod(math.hypot(1, crossover / pole) for pole in (1e6, 1e7, 5e7))
    assert hand == approx(1.0, rel=2e-3)
    margin = 180 - sum(math.degrees(math.atan(crossover / pole)) for pole in (1e6, 1e7, 5e7))
    assert figures.margin_deg == approx(margin, abs=0.05)


def test_injection_runs_on_other_frequencies_fail(tmp_path):
    injection_files(tmp_path, loaded_three_poles())
    current = tmp_path / "cm1_current.txt"
    lines = current.read_text().splitlines()
    current.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SizingError, match="different frequencies"):
        double_injection(tmp_path, "cm1")


def window(out_cm=0.404, stage1_cm=0.408, ripple=0.0, ripple_on="out_cm"):
    time = np.linspace(8e-6, 10e-6, 401)
    columns = {"time": time, "out_cm": np.full_like(time, out_cm), "stage1_cm": np.full_like(time, stage1_cm),
               "ref": np.full_like(time, 0.4), "supply": np.full_like(time, 150e-6), "rail": np.full_like(time, 0.8)}
    columns[ripple_on] = columns[ripple_on] + ripple / 2 * np.sin(2 * math.pi * 5e6 * time)
    return columns


def test_settled_window_figures():
    figures = settled_figures(window())
    assert figures["cm_err_pct"] == approx(1.0)
    assert figures["cm1_err_pct"] == approx(2.0)
    assert figures["power"] == approx(120e-6)
    assert settled_figures(window(out_cm=0.396))["cm_err_pct"] == approx(-1.0)


@pytest.mark.parametrize("ripple_on", ["out_cm", "stage1_cm"])
def test_oscillating_window_fails(ripple_on):
    assert settled_figures(window(ripple=0.5e-3, ripple_on=ripple_on))["cm_err_pct"] == approx(1.0, abs=0.01)
    with pytest.raises(SizingError, match="has not settled"):
        settled_figures(window(ripple=2e-3, ripple_on=ripple_on))
