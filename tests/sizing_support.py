"""Shared inputs of the sizing tests"""

from pathlib import Path

import numpy as np
import pytest

from sizing.model import frequency_grid
from sizing.stages import corner_from_tables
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
