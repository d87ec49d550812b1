"""Known-answer tests of the loop-gain stability figures."""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import loop, wrdata

FREQUENCY = np.logspace(3, 10, 7 * 100 + 1)
OPEN = 1e12
LOOPS = ("dm", "cm1", "cm2", "cmo")
CASES = Path(__file__).parent / "cases"


def s_of(frequency):
    return 2j * math.pi * frequency


def two_pole(T0, p1, p2, frequency=FREQUENCY):
    s = s_of(frequency)
    return T0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def three_pole(T0, pole, frequency=FREQUENCY):
    return T0 / (1 + s_of(frequency) / (2 * math.pi * pole)) ** 3


def resonance(peak_hz, q, frequency=FREQUENCY):
    w0 = 2 * math.pi * peak_hz
    s = s_of(frequency)
    return 1 / (1 + s / (w0 * q) + (s / w0) ** 2)


def outer_loop(peak_db, frequency=FREQUENCY):
    """Outer CM loop, positive feedback at DC, with a resonant peak of exactly peak_db."""
    shape = -resonance(5e6, 3.0, frequency)
    fine = -resonance(5e6, 3.0, np.logspace(3, 10, 200001))
    return shape * 10 ** (peak_db / 20) / np.max(np.abs(fine))


def two_pole_answer(T0, p1, p2):
    """Crossover and phase margin of T0/((1+s/p1)(1+s/p2)) in closed form."""
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - T0 ** 2
    a = 1 / (p1 ** 2 * p2 ** 2)
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))
    return fc, pm


def three_pole_answer(T0, pole):
    fc = pole * math.sqrt(T0 ** (2 / 3) - 1)
    pm = 180 - 3 * math.degrees(math.atan(fc / pole))
    gm = 20 * math.log10(8 / T0)
    return fc, pm, gm


def healthy_loops():
    return {
        "dm": (two_pole(1000, 1e4, 10e6), OPEN),
        "cm1": (three_pole(4, 1e6), OPEN),
        "cm2": (two_pole(300, 1e5, 50e6), OPEN),
        "cmo": (outer_loop(-7), OPEN),
    }


def write_loops(path, loops, frequency=FREQUENCY):
    vectors = {}
    for name, (tv, ti) in loops.items():
        vectors[f"tv_{name}"] = np.asarray(tv, dtype=complex) * np.ones(len(frequency))
        vectors[f"ti_{name}"] = np.asarray(ti, dtype=complex) * np.ones(len(frequency))
    wrdata.write(path, "frequency", frequency, vectors)
    return path


def run_loops(run_script, tmp_path, **changes):
    loops = healthy_loops()
    loops.update(changes)
    return run_script("measure.stability", write_loops(tmp_path / "stab.txt", loops))


# Middlebrook's combination of the two injections

def test_formula_with_open_current_injection_gives_tv():
    tv = two_pole(1000, 1e4, 10e6)
    assert np.allclose(loop.loop_gain(tv, OPEN), tv, rtol=1e-9)


def test_formula_against_exact_loop_from_ngspice():
    table = wrdata.read(CASES / "measure_stab_middlebrook.txt", scale="frequency")
    gain = loop.loop_gain(table.complex("tv_dm"), table.complex("ti_dm"))
    exact = table.complex("t_exact")
    error = np.max(np.abs(gain / exact - 1))
    print(f"ngspice loop: largest relative error of the combined T is {error:.2e}")
    assert error < 1e-3

    # Compare the margins, and show that either injection alone is wrong
    measured = loop.negative_feedback_margins(table.scale, gain)
    reference = loop.negative_feedback_margins(table.scale, exact)
    assert measured.pm_deg == pytest.approx(reference.pm_deg, abs=0.01)
    assert measured.fc_hz == pytest.approx(reference.fc_hz, rel=1e-4)
    assert measured.gm_db == pytest.approx(reference.gm_db, abs=0.01)
    voltage_only = loop.negative_feedback_margins(table.scale, table.complex("tv_dm"))
    current_only = loop.negative_feedback_margins(table.scale, table.complex("ti_dm"))
    assert voltage_only.failures or abs(voltage_only.pm_deg - reference.pm_deg) > 1
    assert abs(current_only.pm_deg - reference.pm_deg) > 1


def test_finite_injection_ratios_two_pole(run_script, tmp_path):
    T = two_pole(1000, 1e4, 10e6)
    impedance_ratio = 0.2 * (1 + s_of(FREQUENCY) * 50e-9)
    tv = T * (1 + impedance_ratio) + impedance_ratio
    ti = T * (1 + 1 / impedance_ratio) + 1 / impedance_ratio
    fc, pm = two_pole_answer(1000, 1e4, 10e6)
    outcome = run_loops(run_script, tmp_path, dm=(tv, ti))
    assert outcome.code == 0
    assert outcome.figures["pm_dm_deg"] == pytest.approx(pm, abs=0.02)
    assert outcome.figures["fc_dm_mhz"] == pytest.approx(fc / 1e6, rel=5e-4)
    voltage_only = loop.negative_feedback_margins(FREQUENCY, tv)
    assert voltage_only.failures or abs(voltage_only.pm_deg - pm) > 1


# Known margins

def test_two_pole_margins_in_closed_form(run_script, tmp_path):
    fc, pm = two_pole_answer(1000, 1e4, 10e6)
    gm_last = -20 * math.log10(abs(two_pole(1000, 1e4, 10e6, FREQUENCY[-1:])[0]))
    outcome = run_loops(run_script, tmp_path)
    print(f"two-pole loop: pm {pm:.3f} deg, fc {fc / 1e6:.4f} MHz, gm at last point {gm_last:.3f} dB")
    assert outcome.code == 0
    assert outcome.notes[0].startswith("note: read ")
    assert outcome.figures["pm_dm_deg"] == pytest.approx(pm, abs=0.02)
    assert outcome.figures["fc_dm_mhz"] == pytest.approx(fc / 1e6, rel=5e-4)
    assert outcome.figures["gm_dm_db"] == pytest.approx(gm_last, abs=1e-3)
    assert outcome.figures["dc_dm_db"] == pytest.approx(20 * math.log10(abs(two_pole(1000, 1e4, 10e6)[0])), abs=1e-4)
    assert any("gm_dm_db is taken at the last swept point" in line for line in outcome.notes)
    assert not any("gm_cm1_db" in line for line in outcome.notes)


def test_three_pole_stable_margins(run_script, tmp_path):
    fc, pm, gm = three_pole_answer(4, 1e6)
    outcome = run_loops(run_script, tmp_path)
    print(f"three-pole loop: pm {pm:.3f} deg, gm {gm:.3f} dB")
    assert outcome.code == 0
    assert outcome.figures["pm_cm1_deg"] == pytest.approx(pm, abs=0.02)
    assert outcome.figures["fc_cm1_mhz"] == pytest.approx(fc / 1e6, rel=5e-4)
    assert outcome.figures["gm_cm1_db"] == pytest.approx(gm, abs=0.01)
    assert outcome.figures["dc_cm1_db"] == pytest.approx(20 * math.log10(4), abs=1e-4)


def test_figures_are_printed_in_order(run_script, tmp_path):
    outcome = run_loops(run_script, tmp_path)
    names = [line.split(" = ")[0] for line in outcome.lines if " = " in line and not line.startswith("note:")]
    expected = []
    for name in ("dm", "cm1", "cm2"):
        expected += [f"pm_{name}_deg", f"fc_{name}_mhz", f"gm_{name}_db", f"dc_{name}_db"]
    assert names == expected + ["cm_outer_peak_db", "cm_outer_peak_mhz"]
    assert outcome.lines[0].startswith("note: read ")


def test_unstable_three_pole_fails(run_script, tmp_path):
    fc, pm, gm = three_pole_answer(10, 1e6)
    outcome = run_loops(run_script, tmp_path, cm2=(three_pole(10, 1e6), OPEN))
    print(f"unstable loop: pm {pm:.3f} deg, gm {gm:.3f} dB")
    assert outcome.code != 0
    assert outcome.figures["pm_cm2_deg"] == pytest.approx(pm, abs=0.02)
    assert outcome.figures["gm_cm2_db"] == pytest.approx(gm, abs=0.01)
    assert any("loop cm2: gain margin" in line and "not positive" in line for line in outcome.errors)
    assert outcome.figures["pm_dm_deg"] > 0


def test_wrapped_phase_hazard(run_script, tmp_path):
    tangent = math.tan(math.radians(180.2 / 3))
    T0 = (1 + tangent ** 2) ** 1.5
    wrapped = math.degrees(np.angle(three_pole(T0, 1e6, np.array([tangent * 1e6])))[0])
    print(f"loop with T0 {T0:.4f}: wrapped phase at crossover {wrapped:.2f} deg")
    assert wrapped == pytest.approx(179.8, abs=1e-6)
    outcome = run_loops(run_script, tmp_path, dm=(three_pole(T0, 1e6), OPEN))
    assert outcome.code != 0
    assert outcome.figures["pm_dm_deg"] == pytest.approx(-0.2, abs=0.01)
    assert outcome.figures["gm_dm_db"] < 0
    assert any("loop dm: gain margin" in line for line in outcome.errors)


def test_phase_crossing_through_the_wrap_is_found():
    gain = three_pole(4, 1e6)
    wrapped = np.degrees(np.angle(gain))
    assert np.max(np.diff(wrapped)) > 180
    margins = loop.negative_feedback_margins(FREQUENCY, gain)
    assert margins.gm_hz == pytest.approx(math.sqrt(3) * 1e6, rel=1e-3)
    assert not margins.gm_at_last_point


# Crossing count and DC phase

def test_three_crossings_fail(run_script, tmp_path):
    s = s_of(FREQUENCY)
    w0 = 2 * math.pi * 10e6
    bump = 1 + 300 * (s / (10 * w0)) / (1 + s / (10 * w0) + (s / w0) ** 2)
    gain = 10 / (1 + s / (2 * math.pi * 1e4)) * bump
    outcome = run_loops(run_script, tmp_path, dm=(gain, OPEN))
    assert outcome.code != 0
    assert "pm_dm_deg" not in outcome.figures
    assert any("loop dm: |T| crosses 0 dB 3 times" in line for line in outcome.errors)
    assert "pm_cm1_deg" in outcome.figures


def test_two_crossings_fail(run_script, tmp_path):
    gain = 0.5 * (1 + s_of(FREQUENCY) / (2 * math.pi * 1e5)) / (1 + s_of(FREQUENCY) / (2 * math.pi * 1e6)) ** 2
    outcome = run_loops(run_script, tmp_path, cm1=(gain, OPEN))
    assert outcome.code != 0
    assert "pm_cm1_deg" not in outcome.figures
    assert any("loop cm1: |T| crosses 0 dB 2 times" in line for line in outcome.errors)


def test_only_upward_crossing_fails(run_script, tmp_path):
    gain = 0.5 * (1 + s_of(FREQUENCY) / (2 * math.pi * 1e5))
    outcome = run_loops(run_script, tmp_path, cm1=(gain, OPEN))
    assert outcome.code != 0
    assert any("loop cm1: the only 0 dB crossing" in line and "upward" in line for line in outcome.errors)


@pytest.mark.parametrize("T0", [0.5, 1e9])
def test_no_crossing_fails(run_script, tmp_path, T0):
    outcome = run_loops(run_script, tmp_path, cm2=(two_pole(T0, 1e4, 1e12), OPEN))
    assert outcome.code != 0
    assert "pm_cm2_deg" not in outcome.figures
    assert "dc_cm2_db" in outcome.figures
    assert any("loop cm2: |T| never crosses 0 dB" in line for line in outcome.errors)


def test_positive_feedback_with_left_half_plane_poles_fails(run_script, tmp_path):
    gain = -two_pole(1000, 1e4, 10e6)
    first_phase = math.degrees(np.angle(gain[0]))
    outcome = run_loops(run_script, tmp_path, dm=(gain, OPEN))
    assert first_phase == pytest.approx(174.3, abs=0.05)
    assert outcome.code != 0
    assert outcome.figures["pm_dm_deg"] < -80
    assert outcome.figures["gm_dm_db"] == pytest.approx(-outcome.figures["dc_dm_db"], abs=1e-4)
    assert outcome.figures["dc_dm_db"] == pytest.approx(60, abs=0.05)
    assert any("loop dm: T is negative at DC" in line for line in outcome.notes)
    assert any("loop dm: gain margin is -59.96 dB at 1000 Hz" in line for line in outcome.errors)
    roots = np.roots(np.polymul([1 / (2 * math.pi * 1e4), 1], [1 / (2 * math.pi * 10e6), 1]) - [0, 0, 1000])
    assert np.max(roots.real) > 0


# A loop whose open loop has a right-half-plane pole, as a stage's CM loop with the outer CM loop closed

def rhp_loop(T0, rhp_pole, poles, frequency=FREQUENCY):
    """-T0 / ((1 - s/a) (1 + s/b) ...), negative at DC."""
    s = s_of(frequency)
    gain = -T0 / (1 - s / (2 * math.pi * rhp_pole))
    for pole in poles:
        gain = gain / (1 + s / (2 * math.pi * pole))
    return gain


def rhp_answer(T0, rhp_pole, poles):
    """Crossover, phase margin from -180 deg at DC, and the closed loop's largest real part of a root."""
    def magnitude(frequency):
        value = T0 / math.sqrt(1 + (frequency / rhp_pole) ** 2)
        for pole in poles:
            value /= math.sqrt(1 + (frequency / pole) ** 2)
        return value
    fc = brentq(lambda log_f: math.log(magnitude(10 ** log_f)), 0, 12)
    fc = 10 ** fc
    pm = math.degrees(math.atan(fc / rhp_pole) - sum(math.atan(fc / pole) for pole in poles))
    denominator = np.array([-1 / (2 * math.pi * rhp_pole), 1])
    for pole in poles:
        denominator = np.polymul(denominator, [1 / (2 * math.pi * pole), 1])
    characteristic = np.polyadd(denominator, [-T0])
    return fc, pm, float(np.max(np.roots(characteristic).real))


def test_rhp_pole_loop_margin_in_closed_form(run_script, tmp_path):
    fc, pm, largest_real = rhp_answer(476, 0.2e6, (100e6, 1e9))
    print(f"rhp-pole loop: T0 -476, fc {fc / 1e6:.3f} MHz, pm {pm:.3f} deg, closed-loop roots up to {largest_real:.3g}")
    assert largest_real < 0
    outcome = run_loops(run_script, tmp_path, cm1=(rhp_loop(476, 0.2e6, (100e6, 1e9)), OPEN))
    assert outcome.code == 0
    assert outcome.figures["pm_cm1_deg"] == pytest.approx(pm, abs=0.05)
    assert outcome.figures["fc_cm1_mhz"] == pytest.approx(fc / 1e6, rel=1e-3)
    assert outcome.figures["dc_cm1_db"] == pytest.approx(20 * math.log10(476), abs=0.01)
    assert outcome.figures["gm_cm1_db"] > 0
    assert any("loop cm1: T is negative at DC" in line for line in outcome.notes)
    assert not any("loop cm2: T is negative" in line for line in outcome.notes)


def test_rhp_pole_loop_under_45_degrees_reads_its_margin(run_script, tmp_path):
    fc, pm, largest_real = rhp_answer(476, 0.2e6, (40e6, 1e9))
    print(f"rhp-pole loop: fc {fc / 1e6:.3f} MHz, pm {pm:.3f} deg")
    assert 20 < pm < 45 and largest_real < 0
    outcome = run_loops(run_script, tmp_path, cm2=(rhp_loop(476, 0.2e6, (40e6, 1e9)), OPEN))
    assert outcome.figures["pm_cm2_deg"] == pytest.approx(pm, abs=0.05)
    assert outcome.figures["pm_cm2_deg"] < 45


def test_rhp_pole_above_crossover_is_unstable(run_script, tmp_path):
    fc, pm, largest_real = rhp_answer(10, 100e6, (1e6,))
    print(f"rhp-pole loop: fc {fc / 1e6:.3f} MHz, pm {pm:.3f} deg, closed-loop roots up to {largest_real:.3g}")
    assert pm < 0 and largest_real > 0
    outcome = run_loops(run_script, tmp_path, cm1=(rhp_loop(10, 100e6, (1e6,)), OPEN))
    assert outcome.code != 0
    assert outcome.figures["pm_cm1_deg"] == pytest.approx(pm, abs=0.05)
    assert any("loop cm1: gain margin" in line and "not positive" in line for line in outcome.errors)


def rhp_pair_loop(T0, zeta, zero, pole, frequency=FREQUENCY):
    """T0 (1 + s/z) / ((s^2/w0^2 - 2 zeta s/w0 + 1) (1 + s/p)) with w0 at 1 MHz: a right-half-plane pair."""
    s = s_of(frequency)
    w0 = 2 * math.pi * 1e6
    return T0 * (1 + s / (2 * math.pi * zero)) / ((s / w0) ** 2 - 2 * zeta * s / w0 + 1) / (1 + s / (2 * math.pi * pole))


@pytest.mark.parametrize("T0, zeta, zero, pole, stable", [(10, 0.5, 2e6, 20e6, True), (30, 0.3, 1e12, 100e6, False)])
def test_rhp_pair_is_not_judged(run_script, tmp_path, T0, zeta, zero, pole, stable):
    w0 = 2 * math.pi * 1e6
    denominator = np.polymul([1 / w0 ** 2, -2 * zeta / w0, 1], [1 / (2 * math.pi * pole), 1])
    roots = np.roots(np.polyadd(denominator, T0 * np.array([1 / (2 * math.pi * zero), 1])))
    print(f"loop with a right-half-plane pair: closed-loop roots up to {np.max(roots.real):.3g}")
    assert (np.max(roots.real) < 0) == stable
    outcome = run_loops(run_script, tmp_path, cm2=(rhp_pair_loop(T0, zeta, zero, pole), OPEN))
    assert outcome.code != 0
    assert "pm_cm2_deg" not in outcome.figures and "fc_cm2_mhz" not in outcome.figures
    assert "dc_cm2_db" in outcome.figures and "pm_cm1_deg" in outcome.figures
    assert any("loop cm2: the phase at the 0 dB crossing" in line and "cannot be judged" in line
               for line in outcome.errors)


def test_negative_loop_under_unity_at_dc_fails(run_script, tmp_path):
    outcome = run_loops(run_script, tmp_path, cm1=(rhp_loop(0.5, 1e6, (10e6,)), OPEN))
    assert outcome.code != 0
    assert "pm_cm1_deg" not in outcome.figures
    assert any("loop cm1: low-frequency phase" in line and "positive feedback under unity" in line
               for line in outcome.errors)


def test_dc_phase_limit_edges():
    gain = two_pole(1000, 1e4, 10e6)
    gain = gain * np.exp(-1j * np.angle(gain[0]))
    margins = loop.negative_feedback_margins(FREQUENCY, gain * np.exp(1j * np.radians(29.0)))
    assert margins.pm_deg is not None and not margins.failures and not margins.rhp_pole
    margins = loop.negative_feedback_margins(FREQUENCY, gain * np.exp(-1j * np.radians(31.0)))
    assert margins.pm_deg is None and "low-frequency phase is -31.0 deg" in margins.failures[0]
    margins = loop.negative_feedback_margins(FREQUENCY, gain * np.exp(1j * np.radians(149.0)))
    assert margins.pm_deg is None and "low-frequency phase is 149.0 deg" in margins.failures[0]
    margins = loop.negative_feedback_margins(FREQUENCY, gain * np.exp(-1j * np.radians(151.0)))
    assert margins.pm_deg is not None and margins.rhp_pole


# Outer CM loop

def test_outer_loop_at_minus_7_db_passes(run_script, tmp_path):
    outcome = run_loops(run_script, tmp_path)
    assert outcome.code == 0
    assert outcome.figures["cm_outer_peak_db"] == pytest.approx(-7, abs=0.01)
    assert outcome.figures["cm_outer_peak_mhz"] == pytest.approx(5 * math.sqrt(1 - 1 / (2 * 9)), rel=0.01)


def test_outer_loop_at_plus_1_db_fails(run_script, tmp_path):
    outcome = run_loops(run_script, tmp_path, cmo=(outer_loop(1), OPEN))
    assert outcome.code != 0
    assert outcome.figures["cm_outer_peak_db"] == pytest.approx(1, abs=0.01)
    assert any("loop cmo: |T| peaks at 0.99 dB" in line and "not below 0 dB" in line for line in outcome.errors)
    assert "pm_dm_deg" in outcome.figures


@pytest.mark.parametrize("low_db, high_db", [(-7, -12), (-12, -7)])
def test_outer_loop_picks_the_higher_peak(low_db, high_db):
    gain = -(10 ** (low_db / 20) / 20 * resonance(1e5, 20) + 10 ** (high_db / 20) / 20 * resonance(1e8, 20))
    peak = loop.loop_peak(FREQUENCY, gain)
    expected_hz = 1e5 if low_db > high_db else 1e8
    print(f"peaks {low_db} dB at 0.1 MHz and {high_db} dB at 100 MHz: {peak.peak_db:.2f} dB at {peak.peak_hz:.4g} Hz")
    assert peak.peak_db == pytest.approx(max(low_db, high_db), abs=0.05)
    assert peak.peak_hz == pytest.approx(expected_hz, rel=0.02)
    assert not peak.failures


# Bad input

def test_missing_vector_keeps_other_loops(run_script, tmp_path):
    loops = healthy_loops()
    vectors = {}
    for name, (tv, ti) in loops.items():
        vectors[f"tv_{name}"] = tv * np.ones(len(FREQUENCY))
        if name != "cm2":
            vectors[f"ti_{name}"] = ti * np.ones(len(FREQUENCY), dtype=complex)
    path = tmp_path / "stab.txt"
    wrdata.write(path, "frequency", FREQUENCY, vectors)
    outcome = run_script("measure.stability", path)
    assert outcome.code != 0
    assert "pm_cm2_deg" not in outcome.figures and "dc_cm2_db" not in outcome.figures
    assert {"pm_dm_deg", "pm_cm1_deg", "cm_outer_peak_db"} <= set(outcome.figures)
    assert any("loop cm2:" in line and "no vector ti_cm2" in line for line in outcome.errors)


def test_real_vector_where_complex_is_needed(run_script, tmp_path):
    vectors = {}
    for name, (tv, ti) in healthy_loops().items():
        vectors[f"tv_{name}"] = tv * np.ones(len(FREQUENCY))
        vectors[f"ti_{name}"] = ti * np.ones(len(FREQUENCY), dtype=complex)
    vectors["tv_dm"] = np.abs(vectors["tv_dm"])
    path = tmp_path / "stab.txt"
    wrdata.write(path, "frequency", FREQUENCY, vectors)
    outcome = run_script("measure.stability", path)
    assert outcome.code != 0
    assert any("vector tv_dm has one column" in line for line in outcome.errors)


def test_default_file_in_run_dir(run_script, tmp_path):
    write_loops(tmp_path / "stab.txt", healthy_loops())
    outcome = run_script("measure.stability", run_dir=tmp_path)
    assert outcome.code == 0 and "pm_dm_deg" in outcome.figures


def test_no_file_and_no_run_dir(run_script):
    outcome = run_script("measure.stability")
    assert outcome.code != 0
    assert outcome.errors == ["ERROR: no file given and SIGNOFF_DIR is not set (looking for stab.txt)"]


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "empty file"),
    (" frequency tv_dm tv_dm\n 1e3 1.0 x\n", "is not a number"),
    (" frequency tv_dm tv_dm\n 1e3 1.0 nan\n", "is nan"),
])
def test_bad_files_fail(run_script, tmp_path, text, message):
    path = tmp_path / "stab.txt"
    if text is not None:
        path.write_text(text)
    outcome = run_script("measure.stability", path)
    assert outcome.code != 0
    assert not outcome.figures
    assert len(outcome.errors) == 1 and message in outcome.errors[0] and str(path) in outcome.errors[0]


def test_too_few_points_fail(run_script, tmp_path):
    frequency = np.logspace(3, 9, 9)
    loops = {name: (np.ones(9), OPEN) for name in LOOPS}
    outcome = run_script("measure.stability", write_loops(tmp_path / "stab.txt", loops, frequency))
    assert outcome.code != 0
    assert any("9 points, at least 10 are needed" in line for line in outcome.errors)


def test_every_code_file_is_judged(run_script, tmp_path):
    loops = healthy_loops()
    write_loops(tmp_path / "stab_00.txt", loops)
    unstable = dict(loops, cm1=(three_pole(100.0, 1e6), OPEN))
    write_loops(tmp_path / "stab_10.txt", unstable)
    outcome = run_script("measure.stability", "stab_00.txt", "stab_10.txt", run_dir=tmp_path)
    assert outcome.code == 1
    assert sum("stab_00.txt" in note for note in outcome.notes) == 1
    assert sum("stab_10.txt" in note for note in outcome.notes) == 1
    assert any("loop cm1" in error for error in outcome.errors)
    assert sum(line.startswith("pm_dm_deg = ") for line in outcome.lines) == 2


def test_code_files_in_either_order(run_script, tmp_path):
    loops = healthy_loops()
    write_loops(tmp_path / "stab_00.txt", loops)
    write_loops(tmp_path / "stab_11.txt", dict(loops, cmo=(outer_loop(1.0), OPEN)))
    for order in (("stab_00.txt", "stab_11.txt"), ("stab_11.txt", "stab_00.txt")):
        outcome = run_script("measure.stability", *order, run_dir=tmp_path)
        assert outcome.code == 1
        assert any("loop cmo" in error for error in outcome.errors)


def test_missing_code_file_fails(run_script, tmp_path):
    write_loops(tmp_path / "stab_00.txt", healthy_loops())
    outcome = run_script("measure.stability", "stab_00.txt", "stab_01.txt", run_dir=tmp_path)
    assert outcome.code == 1
    assert any("stab_01.txt" in error for error in outcome.errors)
