"""Loop gain and stability margins."""

from dataclasses import dataclass, field

import numpy as np

from measure.report import MeasureError

DC_PHASE_LIMIT_DEG = 30.0
MIN_POINTS = 10


def loop_gain(tv, ti):
    """Combine Middlebrook's voltage and current injection ratios into the loop gain."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = (tv * ti - 1) / (tv + ti + 2)
    if not np.all(np.isfinite(gain)):
        index = int(np.argmax(~np.isfinite(gain)))
        raise MeasureError(f"loop gain is not finite at point {index + 1} (tv + ti + 2 = 0)")
    return gain


@dataclass
class Margins:
    dc_db: float
    fc_hz: float = None
    pm_deg: float = None
    gm_db: float = None
    gm_hz: float = None
    gm_at_last_point: bool = False
    rhp_pole: bool = False
    failures: list = field(default_factory=list)


def check_sweep(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.ndim != 1:
        raise MeasureError("frequency and loop gain differ in length")
    if len(frequency) < MIN_POINTS:
        raise MeasureError(f"{len(frequency)} frequency points, at least {MIN_POINTS} are needed")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rising")
    if np.any(gain == 0):
        raise MeasureError("loop gain is exactly zero at some point")
    return frequency, gain


def interpolate(x, y, index, target):
    """Find where y reaches target on the segment index..index+1, linear in x."""
    fraction = (target - y[index]) / (y[index + 1] - y[index])
    return fraction, x[index] + fraction * (x[index + 1] - x[index])


def negative_feedback_margins(frequency, gain):
    frequency, gain = check_sweep(frequency, gain)
    log_frequency = np.log10(frequency)
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    margins = Margins(dc_db=float(magnitude_db[0]))

    # Take a return ratio under -1 at DC as a loop whose open loop has one right-half-plane pole
    # 1 + T(0) < 0 means that the opened circuit has an odd count of right-half-plane poles if the closed one
    # is stable. With one, the Nyquist plot must circle -1 once counter-clockwise, which it does when the
    # phase, taken from -180 deg at DC, crosses 0 dB above -180 deg, so the margin is read from there.
    if abs(phase_deg[0]) >= 180 - DC_PHASE_LIMIT_DEG:
        if magnitude_db[0] <= 0:
            margins.failures.append(
                f"low-frequency phase is {phase_deg[0]:.1f} deg and |T| is {magnitude_db[0]:.1f} dB "
                "(positive feedback under unity at DC)")
            return margins
        phase_deg -= 360 * np.round((phase_deg[0] + 180) / 360)
        margins.rhp_pole = True
    elif abs(phase_deg[0]) > DC_PHASE_LIMIT_DEG:
        margins.failures.append(
            f"low-frequency phase is {phase_deg[0]:.1f} deg, not within {DC_PHASE_LIMIT_DEG:.0f} deg of 0 "
            "or of 180 deg")
        return margins

    # Require exactly one 0 dB crossing, and that one downward
    # An upward crossing counts as well, so a loop that starts below 0 dB and rises above it fails.
    above = magnitude_db > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        margins.failures.append(
            f"|T| never crosses 0 dB ({magnitude_db[0]:.1f} dB at {frequency[0]:.4g} Hz, "
            f"{magnitude_db[-1]:.1f} dB at {frequency[-1]:.4g} Hz)")
        return margins
    if len(crossings) > 1:
        where = ", ".join(f"{frequency[index]:.4g}" for index in crossings)
        margins.failures.append(
            f"|T| crosses 0 dB {len(crossings)} times (near {where} Hz), exactly one crossing is required")
        return margins
    index = int(crossings[0])
    if not above[index]:
        margins.failures.append(f"the only 0 dB crossing, near {frequency[index]:.4g} Hz, is upward")
        return margins

    # Interpolate the crossing in log frequency
    fraction, log_fc = interpolate(log_frequency, magnitude_db, index, 0.0)
    crossing_phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
    margins.fc_hz = float(10 ** log_fc)

    # Refuse a margin beyond 180 deg, which only more right-half-plane poles than the sign of T at DC shows give
    # The phase of such a loop climbs through +180 deg while |T| is over unity, as that of a local CM loop does
    # where opening it leaves the outer CM loop oscillating. Whether the channel is then stable depends on that
    # count of poles, which T alone does not give.
    if not -180 < 180 + crossing_phase <= 180:
        margins.failures.append(
            f"the phase at the 0 dB crossing, near {margins.fc_hz:.4g} Hz, reads a margin of "
            f"{180 + crossing_phase:.1f} deg, so the opened circuit has right-half-plane poles that T alone "
            "cannot count, and its margin cannot be judged")
        return margins
    margins.pm_deg = float(180 + crossing_phase)

    # Find the -180 deg point above the crossing
    # When the phase is already past -180 deg at the crossing, the nearest point below it is taken, so an
    # unstable loop reads a negative gain margin. A loop with a right-half-plane pole that never rises above
    # -180 deg reads it at the lowest frequency.
    if crossing_phase > -180:
        later = np.flatnonzero(phase_deg[index + 1:] <= -180)
        segment = index + int(later[0]) if len(later) else None
    else:
        earlier = np.flatnonzero(phase_deg[:index + 1] > -180)
        segment = int(earlier[-1]) if len(earlier) else -1
    if segment is None:
        margins.gm_db = float(-magnitude_db[-1])
        margins.gm_hz = float(frequency[-1])
        margins.gm_at_last_point = True
    elif segment < 0:
        margins.gm_db = float(-magnitude_db[0])
        margins.gm_hz = float(frequency[0])
    else:
        fraction, log_f180 = interpolate(log_frequency, phase_deg, segment, -180.0)
        magnitude_180 = magnitude_db[segment] + fraction * (magnitude_db[segment + 1] - magnitude_db[segment])
        margins.gm_db = float(-magnitude_180)
        margins.gm_hz = float(10 ** log_f180)

    # Require a positive gain margin
    if margins.gm_db <= 0:
        margins.failures.append(
            f"gain margin is {margins.gm_db:.2f} dB at {margins.gm_hz:.4g} Hz, not positive")
    return margins


@dataclass
class Peak:
    peak_db: float
    peak_hz: float
    failures: list = field(default_factory=list)


def loop_peak(frequency, gain):
    frequency, gain = check_sweep(frequency, gain)
    magnitude_db = 20 * np.log10(np.abs(gain))
    index = int(np.argmax(magnitude_db))
    peak = Peak(peak_db=float(magnitude_db[index]), peak_hz=float(frequency[index]))

    # Refuse a peak at or above 0 dB
    if peak.peak_db >= 0:
        peak.failures.append(
            f"|T| peaks at {peak.peak_db:.2f} dB at {peak.peak_hz:.4g} Hz, not below 0 dB, "
            "so the small-gain bound does not show stability")
    return peak
