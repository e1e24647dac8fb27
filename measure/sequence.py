# ----------------------------------------------------------------------------
# sequence.py    dither sequence and periods against the codes
# ----------------------------------------------------------------------------
"""Codes a DCO cycle should hold, the dither error and the period excess.

A code is a pair (fine, frac). A first-order sigma-delta of frac/16 with a
4-bit accumulator gives, over any stretch of m cycles of one code, a dither
count within 15/16 of m frac / 16, since its accumulator stays within 0 to
15. A cycle of code (fine, frac) holds fine units and, for frac above 0,
may hold fine + 1.
"""

import numpy as np

BOUND = 15 / 16             # dither error of an exact first-order sigma-delta


def cycle_codes(cycle_starts, changes, codes):
    """The code of each cycle: codes[0] before changes[0], codes[k] from the
    cycle that starts at or after changes[k - 1].

    changes are the times at which each code reaches the bank, increasing,
    one fewer than codes."""
    starts = np.asarray(cycle_starts, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if len(codes) != changes.size + 1:
        raise ValueError(f"{len(codes)} codes need {len(codes) - 1} changes, not {changes.size}")
    if changes.size and np.any(np.diff(changes) <= 0):
        raise ValueError("changes must be increasing")
    index = np.searchsorted(changes, starts, side="right")
    return [codes[k] for k in index]


def dither_error(dith, fracs):
    """Largest |dither count - m frac / 16| over any stretch of m cycles that
    hold one frac, in dither pulses.

    dith and fracs give each cycle's dith level (0 or 1) and the frac of its
    code. Example: frac 0 and one dith pulse gives 1.0."""
    dith = np.asarray(dith, dtype=int)
    fracs = np.asarray(fracs, dtype=int)
    if dith.shape != fracs.shape or dith.ndim != 1 or dith.size == 0:
        raise ValueError("dith and fracs must be one-dimensional and of one length")
    if np.any((dith != 0) & (dith != 1)):
        raise ValueError("dith must be 0 or 1")
    if np.any((fracs < 0) | (fracs > 15)):
        raise ValueError("frac must lie in 0 to 15")
    worst = 0.0
    bounds = np.flatnonzero(np.diff(fracs)) + 1
    for run, frac in zip(np.split(dith, bounds), np.split(fracs, bounds)):
        # running count less its share, from 0 before the first cycle
        drift = np.concatenate([[0.0], np.cumsum(run - frac[0] / 16)])
        worst = max(worst, float(drift.max() - drift.min()))
    return worst


def period_excess(periods, codes, unit_period):
    """Largest distance of a period beyond the periods its code may give,
    in units of the fine step.

    unit_period(units) is the period of a bank holding that many units, and
    the fine step is unit_period(1) - unit_period(0). A code (fine, frac)
    may give fine units, and fine + 1 for frac above 0. Example: a period
    of fine + 2 units for code (fine, 0) gives 2.0."""
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 1 or periods.size != len(codes) or periods.size == 0:
        raise ValueError("one code for each period is needed")
    step = abs(unit_period(1) - unit_period(0))
    if not step > 0:
        raise ValueError("the fine step is zero")
    worst = 0.0
    for period, (fine, frac) in zip(periods, codes):
        ends = [unit_period(fine), unit_period(fine + (1 if frac else 0))]
        excess = max(period - max(ends), min(ends) - period, 0.0)
        worst = max(worst, excess / step)
    return worst
