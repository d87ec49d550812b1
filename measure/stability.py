"""Stability figures of the channel's loops."""

import os
import sys

from measure import loop, wrdata
from measure.report import MeasureError, Report, default_path, run

NEGATIVE_LOOPS = ("dm", "cm1", "cm2")
OUTER_LOOP = "cmo"


def loop_gain_of(table, name):
    return loop.loop_gain(table.complex(f"tv_{name}"), table.complex(f"ti_{name}"))


def measure(path, report):
    table = wrdata.read(path, scale="frequency", min_points=loop.MIN_POINTS)
    frequency = table.scale
    report.note(f"read {path}: {len(table)} points, frequency {frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz")

    # Measure the negative-feedback loops
    for name in NEGATIVE_LOOPS:
        try:
            margins = loop.negative_feedback_margins(frequency, loop_gain_of(table, name))
        except MeasureError as error:
            report.fail(f"loop {name}: {error}")
            continue
        if margins.pm_deg is not None:
            report.figure(f"pm_{name}_deg", margins.pm_deg)
            report.figure(f"fc_{name}_mhz", margins.fc_hz / 1e6)
            report.figure(f"gm_{name}_db", margins.gm_db)
        report.figure(f"dc_{name}_db", margins.dc_db)
        if margins.rhp_pole:
            report.note(
                f"loop {name}: T is negative at DC, so its open loop has a right-half-plane pole "
                "and the phase is taken from -180 deg")
        if margins.gm_at_last_point:
            report.note(
                f"loop {name}: the phase stays above -180 deg up to {margins.gm_hz:.6g} Hz, "
                f"so gm_{name}_db is taken at the last swept point")
        for text in margins.failures:
            report.fail(f"loop {name}: {text}")

    # Measure the outer CM loop's peak
    try:
        peak = loop.loop_peak(frequency, loop_gain_of(table, OUTER_LOOP))
    except MeasureError as error:
        report.fail(f"loop {OUTER_LOOP}: {error}")
        return
    report.figure("cm_outer_peak_db", peak.peak_db)
    report.figure("cm_outer_peak_mhz", peak.peak_hz / 1e6)
    for text in peak.failures:
        report.fail(f"loop {OUTER_LOOP}: {text}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    report = Report()
    if any(argument.startswith("-") for argument in argv):
        report.fail("usage: python3 -m measure.stability [FILE ...]")
        return report.finish()

    # Judge every file in turn, one per test code, so that each code's figures are printed and judged
    def measurement(report):
        paths = argv or [default_path("stab.txt")]
        for path in paths:
            if not os.path.isabs(path) and not os.path.exists(path) and os.environ.get("SIGNOFF_DIR"):
                path = os.path.join(os.environ["SIGNOFF_DIR"], path)
            try:
                measure(path, report)
            except MeasureError as error:
                report.fail(str(error))

    return run(measurement, report)


if __name__ == "__main__":
    sys.exit(main())
