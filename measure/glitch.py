# ----------------------------------------------------------------------------
# glitch.py    periods beyond two fine codes, in fine steps
# ----------------------------------------------------------------------------
"""Largest excess of a period beyond the range of two codes' steady periods."""

import numpy as np


def steady_period(times, periods, start, end):
    """Median period of the cycles that begin within [start, end)."""
    times = np.asarray(times, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if times.shape != periods.shape or times.ndim != 1:
        raise ValueError("times and periods must be one-dimensional and of one length")
    inside = periods[(times >= start) & (times < end)]
    if inside.size < 3:
        raise ValueError(f"{inside.size} periods between {start:.4g} and {end:.4g} s, 3 needed")
    return float(np.median(inside))


def glitch_lsb(periods, first, second):
    """Largest excess of any period beyond [min, max] of two steady periods.

    first and second are the steady periods of the two codes, whose
    difference is the fine step. The excess is in fine steps and is zero
    when every period lies within the range. Example: steady periods of
    1000 and 998 ps and one period of 1003 ps give 1.5."""
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 1 or periods.size == 0:
        raise ValueError("no periods")
    if not np.all(np.isfinite(periods)) or not np.isfinite(first) or not np.isfinite(second):
        raise ValueError("a period is not finite")
    step = abs(first - second)
    if step <= 0:
        raise ValueError("the two codes have one period, so there is no fine step")
    low, high = min(first, second), max(first, second)
    excess = max(float(np.max(periods)) - high, low - float(np.min(periods)), 0.0)
    return excess / step
