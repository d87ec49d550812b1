"""Start-up settling time after a supply ramp."""

import sys

import numpy as np

from measure import settle, wrdata
from measure.report import MeasureError, Report, default_path, run

MIN_POINTS = 10
SUPPLY_FRACTION = 0.9
CM_BAND = 0.04
DIFF_BAND_V = 0.01
SIGNALS = ("cm1", "cm2", "vdiff")


def supply_t90(time, vdd):
    final = vdd[-1]
    if final <= 0:
        raise MeasureError(f"vdd never reaches 90% of its final value, which is {final:.4g} V")
    if vdd[0] >= SUPPLY_FRACTION * final:
        raise MeasureError(
            f"vdd starts at {vdd[0]:.4g} V, already 90% of its final {final:.4g} V, so there is no supply ramp")
    t90, index = settle.first_reach(time, vdd, SUPPLY_FRACTION * final)
    if index == len(time) - 1:
        raise MeasureError("vdd reaches 90% of its final value only at the last point")
    return t90


def measure(path, report):
    table = wrdata.read(path, scale="time", min_points=MIN_POINTS)
    time = table.scale
    report.note(f"read {path}: {len(table)} points, time {time[0]:.6g} s to {time[-1]:.6g} s")
    vdd = table.real("vdd")
    signals = {name: table.real(name) for name in ("vref",) + SIGNALS}

    # Find t90 on the supply ramp
    t90 = supply_t90(time, vdd)
    report.figure("t90_us", t90 * 1e6)

    # Cut every signal to t90 onward
    window_time, window = settle.window_from(time, signals, t90)
    vref = window["vref"]
    if np.any(vref <= 0):
        raise MeasureError("vref is not positive everywhere after t90")
    bands = {
        "cm1": (vref, CM_BAND * vref),
        "cm2": (vref, CM_BAND * vref),
        "vdiff": (0.0, DIFF_BAND_V),
    }

    # Find each signal's last exit from its band
    exits = {}
    for name in SIGNALS:
        center, halfwidth = bands[name]
        result = settle.last_outside(window_time, window[name], center, halfwidth)
        if result.outside_at_end:
            report.fail(
                f"{name} is outside its band at the last point ({window[name][-1]:.4g} V, "
                f"band {np.atleast_1d(center)[-1]:.4g} +- {np.atleast_1d(halfwidth)[-1]:.4g} V)")
            continue
        exits[name] = 0.0 if result.last_outside is None else result.last_outside - t90
        report.figure(f"last_exit_{name}_us", exits[name] * 1e6)

    # Report the latest exit of the three
    if len(exits) < len(SIGNALS):
        return
    latest = max(SIGNALS, key=lambda name: exits[name])
    report.figure("settle_us", exits[latest] * 1e6)
    if exits[latest] > 0:
        report.note(f"{latest} left its band last, {exits[latest] * 1e6:.6g} us after t90")
    else:
        report.note("all three signals stay in their bands from t90 on")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    report = Report()
    if len(argv) > 1:
        report.fail("usage: python3 -m measure.startup [FILE]")
        return report.finish()

    def measurement(report):
        path = argv[0] if argv else default_path("startup.txt")
        measure(path, report)

    return run(measurement, report)


if __name__ == "__main__":
    sys.exit(main())
