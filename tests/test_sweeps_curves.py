"""Known-answer tests of the datasheet curve reader."""

import numpy as np
import pytest

from sweeps.curves import CurveError, cm_window, read_columns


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


def test_cm_window_interpolates_both_edges():
    shift = np.arange(-150.0, 151.0, 25.0)
    error = 0.04 * shift + 0.5
    low, high = cm_window(shift, error)
    print(f"window {low:.1f} to {high:.1f} mV")
    assert low == pytest.approx(-112.5) and high == pytest.approx(87.5)

    # the same window with the error's sign turned over
    assert cm_window(shift, -error) == pytest.approx((-112.5, 87.5))

    # a window wider than the steps ends at the last step
    assert cm_window(shift, 0.001 * shift) == pytest.approx((-150.0, 150.0))


def test_cm_window_rejects_bad_steps():
    shift = np.arange(-150.0, 151.0, 25.0)
    with pytest.raises(CurveError, match="half supply"):
        cm_window(shift, np.full(len(shift), 5.0))
    with pytest.raises(CurveError, match="rise through zero"):
        cm_window(shift[::-1], np.zeros(len(shift)))
    with pytest.raises(CurveError, match="rise through zero"):
        cm_window(shift[7:], np.zeros(len(shift) - 7))
