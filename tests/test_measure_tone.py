"""Known-answer tests of the tone gain, phase and HD3."""

import math

import numpy as np
import pytest

from measure import tone, wrdata

FREQUENCY = 100e3
PERIOD = 1 / FREQUENCY
END = 20 * PERIOD
OMEGA = 2 * math.pi * FREQUENCY
VIN_AMPLITUDE = 0.05
VOUT_AMPLITUDE = 0.2
PHASE_DEG = -35.0
HD3_DBC = -52.0


def uneven_time(end=END, shortest=20e-9, longest=300e-9):
    """Time points with random steps between shortest and longest, as a transient would give."""
    generator = np.random.default_rng(11)
    steps = generator.uniform(shortest, longest, int(2 * end / shortest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < end]
    return np.append(time, end)


def tone_case(time, vin_amplitude=VIN_AMPLITUDE):
    """Input and output with a known fundamental, HD3, and content that the fit must ignore."""
    angle = OMEGA * time + 0.7
    vin = vin_amplitude * np.sin(angle)
    hd3 = VOUT_AMPLITUDE * 10 ** (HD3_DBC / 20)
    phase = math.radians(PHASE_DEG)
    vout = (VOUT_AMPLITUDE * np.sin(angle + phase)
            + hd3 * np.sin(3 * angle + 0.3)
            + 2e-3 * np.sin(2 * angle + 1.1)
            + 1e-3 * np.cos(5 * angle)
            + 0.01)

    # Start with half the swing and a decaying step, which the fit window must leave out
    early = time < 9.5 * PERIOD
    vout[early] = 0.5 * vout[early] + 0.05 * np.exp(-time[early] / (2 * PERIOD))
    return {"vin": vin, "vout": vout}


def write_case(tmp_path, time, signals):
    path = tmp_path / "func.txt"
    wrdata.write(path, "time", time, signals)
    return path


def test_known_tone_on_uneven_grid(run_script, tmp_path):
    time = uneven_time()
    outcome = run_script("measure.tone", "--freq", FREQUENCY, "--periods", 10, write_case(tmp_path, time, tone_case(time)))
    expected_gain = 20 * math.log10(VOUT_AMPLITUDE / VIN_AMPLITUDE)
    print(f"tone: gain {expected_gain:.4f} dB, {2 * VOUT_AMPLITUDE} Vppd, {PHASE_DEG} deg, {HD3_DBC} dBc expected")
    assert outcome.code == 0
    assert outcome.lines[0].startswith("note: read ")
    assert outcome.figures["gain_db"] == pytest.approx(expected_gain, abs=1e-3)
    assert outcome.figures["vout_vppd"] == pytest.approx(2 * VOUT_AMPLITUDE, rel=1e-4)
    assert outcome.figures["phase_deg"] == pytest.approx(PHASE_DEG, abs=0.01)
    assert outcome.figures["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.05)


def test_window_that_reaches_the_early_part_reads_differently():
    time = uneven_time()
    signals = tone_case(time)
    start = tone.fit_window(time, FREQUENCY, 15)
    window_time, window_vout = tone.cut(time, signals["vout"], start)
    amplitude = abs(tone.fit_harmonics(window_time, window_vout, FREQUENCY)[1])
    print(f"15 periods, early part included: amplitude {amplitude:.4f} V")
    assert amplitude < 0.95 * VOUT_AMPLITUDE


def test_inverting_output_reads_near_180(run_script, tmp_path):
    time = uneven_time()
    signals = tone_case(time)
    signals["vout"] = -signals["vout"]
    outcome = run_script("measure.tone", "--freq", FREQUENCY, "--periods", 10, write_case(tmp_path, time, signals))
    assert outcome.code == 0
    assert outcome.figures["phase_deg"] == pytest.approx(PHASE_DEG + 180, abs=0.01)


def test_fit_gives_exact_phasors_on_uneven_grid():
    time = uneven_time(end=3 * PERIOD)
    values = 0.3 * np.cos(OMEGA * time) - 0.1 * np.sin(OMEGA * time) + 0.02 * np.sin(3 * OMEGA * time) + 0.5
    phasors = tone.fit_harmonics(time, values, FREQUENCY)
    assert phasors[1] == pytest.approx(0.3 + 0.1j, abs=1e-9)
    assert phasors[3] == pytest.approx(-0.02j, abs=1e-9)


# Cases that must fail

def test_run_shorter_than_the_periods_fails(run_script, tmp_path):
    time = uneven_time()
    outcome = run_script("measure.tone", "--freq", FREQUENCY, "--periods", 25, write_case(tmp_path, time, tone_case(time)))
    assert outcome.code != 0
    assert not outcome.figures
    assert any("the run lasts 20 periods of 100000 Hz, 25 are needed" in line for line in outcome.errors)


def test_run_of_exactly_the_periods_passes(run_script, tmp_path):
    time = uneven_time(end=60e-6)
    signals = tone_case(time)
    signals["vout"] = VOUT_AMPLITUDE * np.sin(OMEGA * time + 0.7 + math.radians(PHASE_DEG)) + 1e-4 * np.sin(3 * OMEGA * time)
    outcome = run_script("measure.tone", "--freq", "100e3", "--periods", 6, write_case(tmp_path, time, signals))
    assert outcome.code == 0
    assert outcome.figures["phase_deg"] == pytest.approx(PHASE_DEG, abs=0.01)
    outcome = run_script("measure.tone", "--freq", "100e3", "--periods", 7, write_case(tmp_path, time, signals))
    assert outcome.code != 0
    assert any("the run lasts 6 periods" in line for line in outcome.errors)


@pytest.mark.parametrize("level", [0.0, 0.4])
def test_input_without_tone_fails(run_script, tmp_path, level):
    time = uneven_time()
    signals = tone_case(time)
    signals["vin"] = level + 0 * time
    outcome = run_script("measure.tone", "--freq", FREQUENCY, "--periods", 10, write_case(tmp_path, time, signals))
    assert outcome.code != 0
    assert not outcome.figures
    assert any("vin has no tone at 100000 Hz" in line for line in outcome.errors)


def test_coarse_steps_fail(run_script, tmp_path):
    time = uneven_time(shortest=100e-9, longest=900e-9)
    outcome = run_script("measure.tone", "--freq", FREQUENCY, "--periods", 10, write_case(tmp_path, time, tone_case(time)))
    assert outcome.code != 0
    assert any("largest time step in the fit window" in line for line in outcome.errors)


@pytest.mark.parametrize("arguments, message", [
    (["--periods", "10"], "the following arguments are required: --freq"),
    (["--freq", "100e3"], "the following arguments are required: --periods"),
    (["--freq", "-1", "--periods", "10"], "--freq must be a positive frequency"),
    (["--freq", "100e3", "--periods", "0"], "--periods must be 1 or more"),
])
def test_bad_arguments_fail(run_script, tmp_path, arguments, message):
    outcome = run_script("measure.tone", *arguments, tmp_path / "func.txt")
    assert outcome.code != 0
    assert outcome.errors and message in outcome.errors[0]


# Bad input

def test_missing_column(run_script, tmp_path):
    time = uneven_time()
    signals = tone_case(time)
    del signals["vout"]
    outcome = run_script("measure.tone", "--freq", FREQUENCY, "--periods", 10, write_case(tmp_path, time, signals))
    assert outcome.code != 0
    assert any("no vector vout" in line for line in outcome.errors)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "empty file"),
    (" time vin vout\n 0 0 0\n 1e-6 0.1 garbage\n", ":3: column 3 (vout) is not a number"),
    (" time vin vout\n 0 0 0\n 1e-6 nan 0.2\n", ":3: column 2 (vin) is nan"),
])
def test_bad_files_fail(run_script, tmp_path, text, message):
    path = tmp_path / "func.txt"
    if text is not None:
        path.write_text(text)
    outcome = run_script("measure.tone", "--freq", FREQUENCY, "--periods", 10, path)
    assert outcome.code != 0
    assert not outcome.figures
    assert len(outcome.errors) == 1 and message in outcome.errors[0]


def test_default_file_in_run_dir(run_script, tmp_path):
    time = uneven_time()
    write_case(tmp_path, time, tone_case(time))
    outcome = run_script("measure.tone", "--freq", FREQUENCY, "--periods", 10, run_dir=tmp_path)
    assert outcome.code == 0 and "gain_db" in outcome.figures
