"""Gain, phase and HD3 of a sine tone."""

import argparse
import math
import sys

import numpy as np

from measure import wrdata
from measure.report import MeasureError, Report, default_path, run

HARMONICS = (1, 3)
MIN_POINTS_PER_PERIOD = 16
MIN_INPUT_RATIO = 1e-6


def fit_window(time, frequency, periods):
    period = 1.0 / frequency
    start = time[-1] - periods * period

    # Accept a run of exactly the whole periods, which rounding can leave a hair short
    if start < time[0] - 1e-9 * period:
        raise MeasureError(
            f"the run lasts {(time[-1] - time[0]) / period:.6g} periods of {frequency:.6g} Hz, "
            f"{periods} are needed")
    return max(start, time[0])


def cut(time, values, start):
    keep = time > start
    return (np.concatenate(([start], time[keep])),
            np.concatenate(([np.interp(start, time, values)], values[keep])))


def trapezoid_weights(time):
    steps = np.diff(time)
    weights = np.zeros(len(time))
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def fit_harmonics(time, values, frequency, harmonics=HARMONICS):
    """Fit DC and the given harmonics, returning each harmonic's phasor (cos part minus j times sin part)."""
    phase = 2 * math.pi * frequency * (time - time[0])
    columns = [np.ones_like(time)]
    for order in harmonics:
        columns += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.column_stack(columns)

    # Weight each point by its share of the window, so that dense steps do not dominate the fit
    root_weights = np.sqrt(trapezoid_weights(time))
    solution, _, rank, _ = np.linalg.lstsq(basis * root_weights[:, None], values * root_weights, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("the tone fit is singular (too few distinct points in the window)")
    return {order: complex(solution[1 + 2 * position], -solution[2 + 2 * position])
            for position, order in enumerate(harmonics)}


def measure(path, frequency, periods, report):
    table = wrdata.read(path, scale="time", min_points=2)
    time = table.scale
    report.note(
        f"read {path}: {len(table)} points, time {time[0]:.6g} s to {time[-1]:.6g} s, "
        f"tone {frequency:.6g} Hz over the last {periods} periods")
    vin = table.real("vin")
    vout = table.real("vout")

    # Check the window and its sampling
    start = fit_window(time, frequency, periods)
    window_time, window_vin = cut(time, vin, start)
    _, window_vout = cut(time, vout, start)
    largest_step = float(np.max(np.diff(window_time)))
    if largest_step > 1.0 / (frequency * MIN_POINTS_PER_PERIOD):
        raise MeasureError(
            f"largest time step in the fit window is {largest_step:.4g} s, more than 1/{MIN_POINTS_PER_PERIOD} "
            "of a period (set a smaller maximum step on the tran line)")

    # Fit both signals
    tone_in = fit_harmonics(window_time, window_vin, frequency)
    tone_out = fit_harmonics(window_time, window_vout, frequency)
    input_scale = float(np.max(np.abs(window_vin)))
    if abs(tone_in[1]) == 0 or abs(tone_in[1]) <= MIN_INPUT_RATIO * input_scale:
        raise MeasureError(f"vin has no tone at {frequency:.6g} Hz (fitted amplitude {abs(tone_in[1]):.3g} V)")
    if abs(tone_out[1]) == 0:
        raise MeasureError(f"vout has no tone at {frequency:.6g} Hz")

    # Report gain, swing, phase and HD3
    ratio = tone_out[1] / tone_in[1]
    report.figure("gain_db", 20 * math.log10(abs(ratio)))
    report.figure("vout_vppd", 2 * abs(tone_out[1]))
    report.figure("phase_deg", math.degrees(np.angle(ratio)))
    if abs(tone_out[3]) == 0:
        raise MeasureError("the third harmonic of vout is exactly zero, so hd3_dbc has no value in dB")
    report.figure("hd3_dbc", 20 * math.log10(abs(tone_out[3]) / abs(tone_out[1])))


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"ERROR: {message}", flush=True)
        self.print_usage(sys.stdout)
        sys.exit(2)


def main(argv=None):
    parser = Parser(prog="python3 -m measure.tone")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods to fit, at the end of the run")
    parser.add_argument("file", nargs="?", help="wrdata table (default $SIGNOFF_DIR/func.txt)")
    arguments = parser.parse_args(argv)
    if not (math.isfinite(arguments.freq) and arguments.freq > 0):
        parser.error(f"--freq must be a positive frequency, not {arguments.freq}")
    if arguments.periods < 1:
        parser.error(f"--periods must be 1 or more, not {arguments.periods}")

    def measurement(report):
        path = arguments.file or default_path("func.txt")
        measure(path, arguments.freq, arguments.periods, report)

    return run(measurement, Report())


if __name__ == "__main__":
    sys.exit(main())
