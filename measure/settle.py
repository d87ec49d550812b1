"""Band exits of settling waveforms."""

from dataclasses import dataclass

import numpy as np


def first_reach(time, values, level):
    """Return the first instant at which values reach level, and the first sample at or above it."""
    reached = np.flatnonzero(values >= level)
    if len(reached) == 0:
        return None, None
    index = int(reached[0])
    if index == 0:
        return float(time[0]), 0
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1])), index


def window_from(time, signals, start):
    """Cut the signals to start onward, with a sample interpolated at start itself."""
    keep = time > start
    window_time = np.concatenate(([start], time[keep]))
    window = {name: np.concatenate(([np.interp(start, time, values)], values[keep]))
              for name, values in signals.items()}
    return window_time, window


@dataclass
class BandExit:
    last_outside: float = None
    outside_at_end: bool = False


def last_outside(time, values, center, halfwidth):
    """Find the last instant at which values lie outside center +- halfwidth, linear between samples."""
    above = values - center - halfwidth
    below = center - halfwidth - values
    outside = (above > 0) | (below > 0)
    if outside[-1]:
        return BandExit(outside_at_end=True)
    indices = np.flatnonzero(outside)
    if len(indices) == 0:
        return BandExit()

    # Take the later of the two band edges that the signal was beyond
    index = int(indices[-1])
    step = time[index + 1] - time[index]
    roots = [time[index] + step * excess[index] / (excess[index] - excess[index + 1])
             for excess in (above, below) if excess[index] > 0]
    return BandExit(last_outside=float(max(roots)))
