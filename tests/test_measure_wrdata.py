"""Tests of the wrdata table reader."""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import wrdata
from measure.wrdata import WrdataError

HEADER = " time            vdd             v(out)         \n"
CASES = Path(__file__).parent / "cases"


def write_text(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def good_rows(count=3):
    return "".join(f" {k * 1e-6: .8e}  {0.8: .8e}  {0.1 * k: .8e} \n" for k in range(count))


# Read ngspice's own output

def test_ngspice_ac_table_gives_complex_vectors():
    table = wrdata.read(CASES / "measure_wrdata_rc_ac.txt", scale="frequency")
    print(f"ac table: {len(table)} points, vectors {list(table.vectors)}")
    assert list(table.vectors) == ["v(out)", "vsum"]
    expected = 1 / (1 + 2j * math.pi * table.scale * 1e3 * 1e-9)
    assert np.allclose(table.complex("v(out)"), expected, rtol=1e-7, atol=0)
    assert np.allclose(table.complex("vsum"), expected + 1, rtol=1e-7, atol=0)
    assert table.scale[0] == pytest.approx(1e3) and table.scale[-1] == pytest.approx(1e7)


def test_ngspice_tran_table_gives_real_vectors():
    table = wrdata.read(CASES / "measure_wrdata_rc_tran.txt", scale="time")
    print(f"tran table: {len(table)} points, vectors {list(table.vectors)}")
    assert list(table.vectors) == ["v(in)", "v(out)", "i(V1)"]
    late = table.scale > 1e-6
    expected = 1 - np.exp(-(table.scale[late] - 0.5e-9) / 1e-6)
    assert np.allclose(table.real("v(out)")[late], expected, atol=2e-3)
    assert table.real("v(in)")[-1] == pytest.approx(1.0)
    assert table.real("i(V1)")[-1] == pytest.approx(-(1 - table.real("v(out)")[-1]) / 1e3, rel=1e-6)


def test_write_then_read_keeps_values(tmp_path):
    scale = np.array([1.0, 2.0, 4.0])
    gain = np.array([1 + 2j, -3.5e-7 + 0j, 0.25 - 1e3j])
    path = tmp_path / "table.txt"
    wrdata.write(path, "frequency", scale, {"tv_dm": gain, "mag": np.abs(gain)})
    table = wrdata.read(path, scale="frequency")
    print(f"round trip: {list(table.vectors)}")
    assert np.allclose(table.complex("tv_dm"), gain, rtol=1e-8)
    assert np.allclose(table.real("mag"), np.abs(gain), rtol=1e-8)


# Reject bad input with file and line

def expect_error(path, pattern, **options):
    with pytest.raises(WrdataError, match=pattern) as caught:
        wrdata.read(path, **options)
    print(f"rejected: {caught.value}")
    assert str(path) in str(caught.value)
    return str(caught.value)


def test_missing_file(tmp_path):
    expect_error(tmp_path / "absent.txt", "no such file")


def test_empty_file(tmp_path):
    expect_error(write_text(tmp_path, ""), "empty file")
    expect_error(write_text(tmp_path, "\n  \n", "blank.txt"), "empty file")


def test_header_without_data(tmp_path):
    expect_error(write_text(tmp_path, HEADER), "a header and no data")


def test_numbers_without_header(tmp_path):
    expect_error(write_text(tmp_path, good_rows()), r":1: no header .*wr_vecnames")


def test_garbled_value(tmp_path):
    rows = good_rows().splitlines(keepends=True)
    rows[1] = rows[1].replace("8.00000000e-01", "8.0000#000e-01")
    expect_error(write_text(tmp_path, HEADER + "".join(rows)), r":3: column 2 \(vdd\) is not a number")


def test_python_only_number_forms_are_refused(tmp_path):
    expect_error(write_text(tmp_path, HEADER + good_rows(1) + " 2e-6 1_0 0.3\n"), r":3: .*not a number: '1_0'")


def test_short_line(tmp_path):
    text = HEADER + good_rows(2) + " 3.0e-06  8.0e-01\n"
    expect_error(write_text(tmp_path, text), r":4: 2 columns where the header has 3")


def test_long_line(tmp_path):
    text = HEADER + " 0.0 0.8 0.1 0.2\n" + good_rows(2)
    expect_error(write_text(tmp_path, text), r":2: 4 columns where the header has 3")


def test_missing_column(tmp_path):
    table = wrdata.read(write_text(tmp_path, HEADER + good_rows()), scale="time")
    with pytest.raises(WrdataError, match=r"no vector vref in the header \(found: vdd, v\(out\)\)"):
        table.real("vref")


@pytest.mark.parametrize("token", ["nan", "-nan", "NaN", "inf", "-Infinity"])
def test_not_finite_values(tmp_path, token):
    text = HEADER + good_rows(2) + f" 3.0e-06 {token} 0.3\n"
    expect_error(write_text(tmp_path, text), rf":4: column 2 \(vdd\) is {token}")


def test_blank_line_inside(tmp_path):
    text = HEADER + good_rows(2) + "\n" + good_rows(2)
    expect_error(write_text(tmp_path, text), r":4: blank line inside the table")


def test_blank_lines_at_end_are_accepted(tmp_path):
    table = wrdata.read(write_text(tmp_path, HEADER + good_rows(3) + "\n\n"))
    assert len(table) == 3


def test_repeated_scale_without_singlescale(tmp_path):
    text = (" frequency       v(out)          v(out)          frequency       v(in)           v(in)\n"
            " 1.0e+03  1.0 0.0  1.0e+03 1.0 0.0\n")
    expect_error(write_text(tmp_path, text), r":1: the scale frequency is repeated .*wr_singlescale")


def test_name_in_three_columns(tmp_path):
    text = " time a a a\n 0 1 2 3\n 1 1 2 3\n"
    expect_error(write_text(tmp_path, text), r":1: vector a appears more than once")


def test_name_in_separate_columns(tmp_path):
    text = " time a b a\n 0 1 2 3\n 1 1 2 3\n"
    expect_error(write_text(tmp_path, text), r":1: vector a appears more than once")


def test_wrong_scale(tmp_path):
    expect_error(write_text(tmp_path, HEADER + good_rows()), r"the scale is time, frequency was expected",
                 scale="frequency")


def test_scale_not_rising(tmp_path):
    text = HEADER + " 0.0 0.8 0.1\n 2.0e-06 0.8 0.1\n 2.0e-06 0.8 0.1\n"
    expect_error(write_text(tmp_path, text), r":4: time does not rise")


def test_too_few_points(tmp_path):
    expect_error(write_text(tmp_path, HEADER + good_rows(3)), r"3 points, at least 10 are needed", min_points=10)


def test_complex_and_real_are_not_mixed_up(tmp_path):
    text = " frequency tv tv mag\n 1 1 2 3\n 2 1 2 3\n"
    table = wrdata.read(write_text(tmp_path, text))
    assert table.complex("tv")[0] == 1 + 2j
    with pytest.raises(WrdataError, match="vector tv has two columns"):
        table.real("tv")
    with pytest.raises(WrdataError, match="vector mag has one column"):
        table.complex("mag")


def test_binary_file(tmp_path):
    path = tmp_path / "table.txt"
    path.write_bytes(b" time vdd\n\xff\xfe\x00\x01\n")
    expect_error(path, "not a text file")
