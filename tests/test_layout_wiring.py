"""Known-answer tests of the wiring capacitance sums."""

import pytest

from layout import wiring

NETLIST = """* two nets, extracted
.subckt pair o1p o1m vdd
X0 o1p o1m vdd vdd sg13_lv_pmos w=1.12u l=0.13u
Cw0 o1p o1m 2.0e-15
Cw1 o1m vdd 4f
Cw2 vdd o1p 0.5p
C3 o1m o1p 1e-15
.ends pair
"""


def write(tmp_path, text):
    path = tmp_path / "pair.spice"
    path.write_text(text)
    return path


def test_sums_per_net_and_pair(tmp_path):
    totals, pairs = wiring.per_net(wiring.read_capacitors(write(tmp_path, NETLIST)))
    assert totals["o1p"] == pytest.approx(503.0)
    assert totals["o1m"] == pytest.approx(7.0)
    assert totals["vdd"] == pytest.approx(504.0)
    assert pairs[("o1m", "o1p")] == pytest.approx(3.0)
    assert wiring.largest_parts(pairs, "o1m", 2) == [("o1m-vdd", pytest.approx(4.0)), ("o1m-o1p", pytest.approx(3.0))]
    assert wiring.largest_parts(pairs, "o1p", 1) == [("o1p-vdd", pytest.approx(500.0))]


@pytest.mark.parametrize("line, says", [
    ("Cw0 o1p o1m 2.0e-15", None),
    ("Cw0 o1p o1m two", "is no capacitance"),
    ("Cw0 o1p o1m 3", "no unit or exponent"),
    ("Cw0 o1p 2f", "capacitor line with 3 fields"),
])
def test_garbled_lines_fail(tmp_path, line, says):
    path = write(tmp_path, f"* one\n{line}\n")
    if says is None:
        assert wiring.read_capacitors(path) == [(("o1m", "o1p"), pytest.approx(2.0))]
    else:
        with pytest.raises(wiring.WiringError, match=says):
            wiring.read_capacitors(path)


def test_missing_input_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "none.spice")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert wiring.main([str(write(tmp_path, "* no wiring\nX0 a b c d sg13_lv_nmos\n"))]) == 1
    assert wiring.main([str(write(tmp_path, NETLIST)), "o1p", "g6_1"]) == 1
    assert "no capacitor on g6_1" in capsys.readouterr().err
    assert wiring.main([str(write(tmp_path, NETLIST)), "o1p", "o1m"]) == 0
    assert "o1p        503.0 fF   o1p-vdd 500.0" in capsys.readouterr().out
