# ----------------------------------------------------------------------------
# correction.py    sign of the loop's corrections from measured edges
# ----------------------------------------------------------------------------
"""Corrections of the wrong sign, judged from the measured phase error and
the change of the output's period, never from the logic's own input.

A decision at a reference rise moves the codes at the following fall. Its
correction is the change of the time of N output periods from the code
window before that fall to the window after it. A late divided edge
(positive phase error) must shorten the window, an early one lengthen it."""

import numpy as np

from .edges import _increasing


def window_durations(edges, starts, count):
    """Time of count periods of edges from the first edge at or after each start.

    Example: edges every 1 ns from 0 to 10 ns, starts at 0.5 and 2 ns and a
    count of 3 give 3 ns for both."""
    edges = _increasing(edges, "edges")
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0 or not np.all(np.isfinite(starts)):
        raise ValueError("starts must be a non-empty one-dimensional finite array")
    if not (isinstance(count, (int, np.integer)) and count >= 1):
        raise ValueError(f"count {count} is not a positive integer")

    first = np.searchsorted(edges, starts, side="left")
    if np.any(first + count >= edges.size):
        late = starts[first + count >= edges.size][0]
        raise ValueError(f"fewer than {count + 1} edges after {late:.4e} s")
    return edges[first + count] - edges[first]


def correction_signs(errors, before, after, error_floor, change_floor):
    """Return (judged, wrong): corrections judged and those of the wrong sign.

    errors[k] is the phase error at decision k (divided edge less reference
    edge), before[k] and after[k] the window times either side of the code
    change that follows it. A decision is judged when its error exceeds
    error_floor and its window time changes by more than change_floor in
    magnitude, since a smaller change is lost in the dither's quantisation.
    It is wrong when the change has the sign of the error."""
    errors = np.asarray(errors, dtype=float)
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise ValueError("errors must be a non-empty one-dimensional array")
    if before.shape != errors.shape or after.shape != errors.shape:
        raise ValueError(f"{errors.size} errors, {before.size} windows before and "
                         f"{after.size} after")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(before))
            and np.all(np.isfinite(after))):
        raise ValueError("error or window time not finite")
    if np.any(before <= 0) or np.any(after <= 0):
        raise ValueError("window time not positive")
    if not (error_floor >= 0 and change_floor > 0):
        raise ValueError(f"floors {error_floor}, {change_floor}: error floor not negative "
                         "and change floor positive needed")

    change = after - before
    judged = (np.abs(errors) > error_floor) & (np.abs(change) > change_floor)
    wrong = judged & (np.sign(change) == np.sign(errors))
    return int(np.count_nonzero(judged)), int(np.count_nonzero(wrong))
