# ----------------------------------------------------------------------------
# phase.py    phase error and lock cycle from edge times
# ----------------------------------------------------------------------------
"""Phase error of the divided clock against the reference, and the lock cycle."""

import numpy as np

from .edges import _increasing


class LockError(RuntimeError):
    """The run ends with the window-mean phase error outside the tolerance."""


def phase_errors(ref_edges, div_edges, t_ref):
    """Return (errors, ref_times): divided edge less reference edge.

    Each reference edge is paired with the nearest divided edge in
    [-t_ref/2, +t_ref/2) of it. Reference edges with no divided edge there are
    left out, so ref_times shows any gap."""
    ref_edges = _increasing(ref_edges, "reference edges")
    div_edges = _increasing(div_edges, "divided edges")
    if not t_ref > 0:
        raise ValueError(f"reference period {t_ref} is not positive")

    errors, ref_times = [], []
    if div_edges.size:
        for edge in ref_edges:
            offset = div_edges - edge
            inside = (offset >= -t_ref / 2) & (offset < t_ref / 2)
            if np.any(inside):
                nearest = offset[inside][np.argmin(np.abs(offset[inside]))]
                errors.append(nearest)
                ref_times.append(edge)

    if len(errors) < 2:
        raise ValueError(f"{len(errors)} reference edges paired with a divided edge, "
                         "at least 2 needed")
    return np.array(errors), np.array(ref_times)


def lock_cycle(errors, window=4, tolerance=25e-12):
    """Number of the reference cycle at which lock is reached.

    Cycles are counted from 1 at the first error. The mean of cycle k is that of
    errors k-window+1 to k, so the first mean is at cycle window. Lock is the
    first cycle k from which the means of k and of every later cycle are all
    within +-tolerance (inclusive). Example with window 4: errors in ps of
    300 200 100 50 20 10 0 0 give means 162.5 92.5 45 20 7.5 at cycles 4 to 8,
    so lock is cycle 7 for a 25 ps tolerance."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("phase errors must be a one-dimensional finite array")
    if not (isinstance(window, (int, np.integer)) and window >= 1):
        raise ValueError(f"window {window} is not a positive integer")
    if not tolerance > 0:
        raise ValueError(f"tolerance {tolerance} is not positive")
    if errors.size < window:
        raise ValueError(f"{errors.size} errors, fewer than the window of {window}")

    means = np.convolve(errors, np.ones(window) / window, mode="valid")
    outside = np.flatnonzero(np.abs(means) > tolerance)
    if outside.size and outside[-1] == means.size - 1:
        raise LockError(f"last {window}-cycle mean {means[-1] * 1e12:.1f} ps is outside "
                        f"+-{tolerance * 1e12:.1f} ps")

    first_settled = outside[-1] + 1 if outside.size else 0
    return int(first_settled + window)
