"""Known-answer tests of the start-up settling time."""

import itertools

import numpy as np
import pytest

from measure import settle, wrdata

US = 1e-6
END = 250 * US
VDD = 0.8
RAMP = 3 * US / 0.9
EDGE = 0.2 * US
CM_OUT = 0.05
DIFF_OUT = 0.04


def grid(*breakpoints):
    """Coarse jittered grid plus the breakpoints, so that interpolation is exact and not sample-bound."""
    generator = np.random.default_rng(7)
    coarse = np.arange(0, END, 1.3 * US) + generator.uniform(0, 0.3 * US, int(np.ceil(END / (1.3 * US))))
    points = np.concatenate((coarse, [0.0, RAMP, END], breakpoints))
    points = points[(points >= 0) & (points <= END)]
    return np.unique(points)


def pulse(time, start, stop, height):
    """Trapezoid of the given height from start to stop, with edges of EDGE centred on each instant."""
    corners = [0.0, start - EDGE / 2, start + EDGE / 2, stop - EDGE / 2, stop + EDGE / 2, END]
    return np.interp(time, corners, [0, 0, height, height, 0, 0])


def pulse_points(start, stop):
    return [start - EDGE / 2, start + EDGE / 2, stop - EDGE / 2, stop + EDGE / 2]


def return_instant(stop, height, band):
    """Instant at which a falling edge ending at stop + EDGE/2 comes back inside band."""
    return stop - EDGE / 2 + EDGE * (abs(height) - band) / abs(height)


def waveforms(time, cm1=0.0, cm2=0.0, vdiff=0.0, vdd=None, vref=None):
    vdd = np.interp(time, [0, RAMP, END], [0, VDD, VDD]) if vdd is None else vdd
    vref = vdd / 2 if vref is None else vref
    return {"vdd": vdd, "vref": vref, "cm1": vref + cm1, "cm2": vref + cm2, "vdiff": vdiff + 0 * time}


def write_case(tmp_path, time, signals):
    path = tmp_path / "startup.txt"
    wrdata.write(path, "time", time, signals)
    return path


def check_band_exit(outcome, expected_us):
    for name, value in expected_us.items():
        assert outcome.figures[f"last_exit_{name}_us"] == pytest.approx(value, abs=1e-4), name
    assert outcome.figures["settle_us"] == pytest.approx(max(expected_us.values()), abs=1e-4)


# Known last exits

def test_t90_is_interpolated_on_the_ramp():
    time = grid()
    vdd = np.interp(time, [0, RAMP, END], [0, VDD, VDD])
    t90, index = settle.first_reach(time, vdd, 0.9 * VDD)
    assert t90 == pytest.approx(3 * US, rel=1e-9)
    assert time[index - 1] < t90 <= time[index]


def test_cm_that_returns_late_gives_the_return(run_script, tmp_path):
    time = grid(*pulse_points(3 * US, 150 * US))
    offset = pulse(time, 3 * US, 150 * US, CM_OUT)
    outcome = run_script("measure.startup", write_case(tmp_path, time, waveforms(time, cm1=offset)))
    expected = return_instant(150 * US, CM_OUT, 0.04 * VDD / 2) / US - 3
    print(f"cm1 out from 3 us to 150 us: settle {expected:.4f} us expected")
    assert outcome.code == 0
    assert outcome.figures["t90_us"] == pytest.approx(3, abs=1e-6)
    check_band_exit(outcome, {"cm1": expected, "cm2": 0, "vdiff": 0})
    assert outcome.figures["settle_us"] == pytest.approx(147.036, abs=1e-3)
    assert any("cm1 left its band last" in line for line in outcome.notes)


def test_diff_output_that_stays_out_fails(run_script, tmp_path):
    time = grid(3 * US - EDGE / 2, 3 * US + EDGE / 2)
    vdiff = np.interp(time, [0, 3 * US - EDGE / 2, 3 * US + EDGE / 2, END], [0, 0, DIFF_OUT, DIFF_OUT])
    outcome = run_script("measure.startup", write_case(tmp_path, time, waveforms(time, vdiff=vdiff)))
    assert outcome.code != 0
    assert "settle_us" not in outcome.figures and "last_exit_vdiff_us" not in outcome.figures
    assert outcome.figures["last_exit_cm1_us"] == 0 and outcome.figures["last_exit_cm2_us"] == 0
    assert any("vdiff is outside its band at the last point" in line for line in outcome.errors)


@pytest.mark.parametrize("returns_us", list(itertools.permutations((20, 50, 80))))
def test_each_signal_can_be_last(run_script, tmp_path, returns_us):
    stops = dict(zip(("cm1", "cm2", "vdiff"), (value * US for value in returns_us)))
    time = grid(*itertools.chain(*(pulse_points(5 * US, stop) for stop in stops.values())))
    cm1 = pulse(time, 5 * US, stops["cm1"], CM_OUT)
    cm2 = pulse(time, 5 * US, stops["cm2"], -CM_OUT)
    vdiff = pulse(time, 5 * US, stops["vdiff"], -DIFF_OUT)
    outcome = run_script("measure.startup", write_case(tmp_path, time, waveforms(time, cm1, cm2, vdiff)))
    expected = {
        "cm1": return_instant(stops["cm1"], CM_OUT, 0.016) / US - 3,
        "cm2": return_instant(stops["cm2"], CM_OUT, 0.016) / US - 3,
        "vdiff": return_instant(stops["vdiff"], DIFF_OUT, 0.01) / US - 3,
    }
    last = max(expected, key=expected.get)
    print(f"returns {returns_us} us: {last} last at {expected[last]:.4f} us after t90")
    assert outcome.code == 0
    check_band_exit(outcome, expected)
    assert any(f"{last} left its band last" in line for line in outcome.notes)


def test_exit_between_coarse_samples_is_interpolated():
    time = np.array([0.0, 10.0, 20.0, 30.0])
    values = np.array([0.0, 0.05, 0.0, 0.0])
    result = settle.last_outside(time, values, 0.0, 0.01)
    assert result.last_outside == pytest.approx(18.0)
    result = settle.last_outside(time, -values, 0.0, 0.01)
    assert result.last_outside == pytest.approx(18.0)


def test_jump_across_the_band_uses_the_far_edge():
    time = np.array([0.0, 10.0, 20.0])
    result = settle.last_outside(time, np.array([0.0, 0.05, -0.03]), 0.0, 0.01)
    assert result.outside_at_end
    result = settle.last_outside(np.array([0.0, 10.0, 20.0, 30.0]), np.array([0.0, 0.05, -0.03, 0.0]), 0.0, 0.01)
    assert result.last_outside == pytest.approx(20 + 10 * (0.03 - 0.01) / 0.03)


def test_in_band_from_t90_on_gives_zero(run_script, tmp_path):
    time = grid(2 * US, 2.5 * US)
    vdd = np.interp(time, [0, RAMP, END], [0, VDD, VDD])
    vref = vdd / 2
    cm1 = np.where(time < 2.5 * US, -vref, 0.0)
    outcome = run_script("measure.startup", write_case(tmp_path, time, waveforms(time, cm1=cm1, vdiff=0.009)))
    assert outcome.code == 0
    check_band_exit(outcome, {"cm1": 0, "cm2": 0, "vdiff": 0})
    assert any("stay in their bands from t90 on" in line for line in outcome.notes)


def test_band_follows_vref_at_the_same_instant(run_script, tmp_path):
    time = grid(100 * US, 200 * US)
    vdd = np.interp(time, [0, RAMP, END], [0, VDD, VDD])
    vref = np.interp(time, [0, RAMP, 100 * US, 200 * US, END], [0, 0.4, 0.4, 0.44, 0.44])
    tracking = waveforms(time, cm1=0.012, vdd=vdd, vref=vref)
    outcome = run_script("measure.startup", write_case(tmp_path, time, tracking))
    assert outcome.code == 0 and outcome.figures["settle_us"] == 0

    # Hold cm1 still while vref moves away from it
    fixed = dict(tracking, cm1=0.412 + 0 * time)
    outcome = run_script("measure.startup", write_case(tmp_path, time, fixed))
    assert outcome.code != 0
    assert any("cm1 is outside its band at the last point" in line for line in outcome.errors)


# Cases that must fail

def test_growing_oscillation_after_first_entry_fails(run_script, tmp_path):
    time = grid()
    growth = np.interp(time, [0, 100 * US, END], [0, 0, 0.1])
    ringing = growth * (1.2 + np.sin(2 * np.pi * time / (7.7 * US) + 0.4))
    outcome = run_script("measure.startup", write_case(tmp_path, time, waveforms(time, cm2=ringing)))
    assert outcome.code != 0
    assert "settle_us" not in outcome.figures
    assert any("cm2 is outside its band at the last point" in line for line in outcome.errors)


def test_vdd_that_stays_at_zero_fails(run_script, tmp_path):
    time = grid()
    signals = waveforms(time, vdd=0 * time, vref=0.4 + 0 * time)
    outcome = run_script("measure.startup", write_case(tmp_path, time, signals))
    assert outcome.code != 0
    assert not outcome.figures
    assert any("vdd never reaches 90% of its final value" in line for line in outcome.errors)


def test_vdd_that_rises_only_at_the_last_point_fails(run_script, tmp_path):
    time = grid()
    vdd = np.where(time < END, 0.1, VDD)
    outcome = run_script("measure.startup", write_case(tmp_path, time, waveforms(time, vdd=vdd, vref=0.4 + 0 * time)))
    assert outcome.code != 0
    assert any("vdd reaches 90% of its final value only at the last point" in line for line in outcome.errors)


def test_supply_without_ramp_fails(run_script, tmp_path):
    time = grid()
    outcome = run_script("measure.startup", write_case(tmp_path, time, waveforms(time, vdd=VDD + 0 * time)))
    assert outcome.code != 0
    assert any("there is no supply ramp" in line for line in outcome.errors)


# Bad input

def test_missing_column(run_script, tmp_path):
    time = grid()
    signals = waveforms(time)
    del signals["cm2"]
    outcome = run_script("measure.startup", write_case(tmp_path, time, signals))
    assert outcome.code != 0
    assert not outcome.figures
    assert any("no vector cm2" in line for line in outcome.errors)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "empty file"),
    (" time vdd vref cm1 cm2 vdiff\n 0 0 0 0 0 0\n 1e-6 0.1 0.05 oops 0 0\n", ":3: column 4 (cm1) is not a number"),
    (" time vdd vref cm1 cm2 vdiff\n 0 0 0 0 0 0\n 1e-6 0.1 0.05 0 nan 0\n", ":3: column 5 (cm2) is nan"),
    (" time vdd vref cm1 cm2 vdiff\n" + "".join(f" {k}e-6 0.8 0.4 0.4 0.4 0\n" for k in range(5)),
     "5 points, at least 10 are needed"),
])
def test_bad_files_fail(run_script, tmp_path, text, message):
    path = tmp_path / "startup.txt"
    if text is not None:
        path.write_text(text)
    outcome = run_script("measure.startup", path)
    assert outcome.code != 0
    assert not outcome.figures
    assert len(outcome.errors) == 1 and message in outcome.errors[0]


def test_default_file_in_run_dir(run_script, tmp_path):
    time = grid()
    write_case(tmp_path, time, waveforms(time))
    outcome = run_script("measure.startup", run_dir=tmp_path)
    assert outcome.code == 0 and outcome.figures["settle_us"] == 0
