"""Known-answer tests of the datasheet curve reader."""

import numpy as np
import pytest

from sweeps.curves import CurveError, read_columns


def write_table(path, frequency, *vectors):
    rows = np.column_stack([column for vector in vectors for column in (frequency, vector)])
    np.savetxt(path, rows)
    return path


def test_columns_come_back_beside_their_scale(tmp_path):
    frequency = np.logspace(3, 7, 41)
    gain = 6.0 - 10 * np.log10(1 + (frequency / 1e6) ** 2)
    phase = -np.degrees(np.arctan(frequency / 1e6))
    scale, (first, second) = read_columns(write_table(tmp_path / "response.txt", frequency, gain, phase), 2)
    print(f"read {len(scale)} rows")
    assert np.allclose(scale, frequency)
    assert first[0] == pytest.approx(6.0, abs=1e-4) and second[-1] == pytest.approx(-84.29, abs=0.01)


def test_garbled_or_missing_tables_fail(tmp_path):
    frequency = np.logspace(3, 7, 41)
    with pytest.raises(CurveError, match="cannot read"):
        read_columns(tmp_path / "missing.txt", 1)
    with pytest.raises(CurveError, match="columns"):
        read_columns(write_table(tmp_path / "one.txt", frequency, frequency), 2)
    with pytest.raises(CurveError, match="rising"):
        read_columns(write_table(tmp_path / "falling.txt", frequency[::-1], frequency), 1)
    values = frequency.copy()
    values[3] = np.nan
    with pytest.raises(CurveError, match="finite"):
        read_columns(write_table(tmp_path / "nan.txt", frequency, values), 1)
    (tmp_path / "text.txt").write_text("1 2\nthree four\n")
    with pytest.raises(CurveError, match="cannot read"):
        read_columns(tmp_path / "text.txt", 1)
