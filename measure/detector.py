# ----------------------------------------------------------------------------
# detector.py    offset and aperture of the bang-bang detector
# ----------------------------------------------------------------------------
"""Flip points of the detector's decision against the time difference.

A record is (difference_s, decision): the divided edge less the reference
edge at the detector's pins, and 1 for late, 0 for early, -1 for a decision
that is at no clean level when it is read (metastable or too slow)."""

import numpy as np

EARLY   = 0
LATE    = 1
UNCLEAR = -1


def _records(records):
    table = np.asarray(records, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] == 0:
        raise ValueError("records must be (difference_s, decision) pairs")
    if not np.all(np.isfinite(table)):
        raise ValueError("record has a value that is not finite")
    if not np.all(np.isin(table[:, 1], (EARLY, LATE, UNCLEAR))):
        raise ValueError("decision other than 1, 0 or -1")
    return table[:, 0], table[:, 1].astype(int)


def flip(records):
    """Return (flip_s, low_s, high_s) from one history of the latch.

    low_s is the latest difference read as early and high_s the latest
    difference that is not read as late while later than low_s, so the span
    holds every unclear decision; the flip is halfway between low_s and the
    earliest difference not read as early. Every early difference must lie
    below every other one."""
    difference, decision = _records(records)
    early = difference[decision == EARLY]
    late = difference[decision == LATE]
    unclear = difference[decision == UNCLEAR]
    if early.size == 0 or late.size == 0:
        raise ValueError(f"{early.size} early and {late.size} late decisions, one of each needed")
    low = early.max()
    other = np.concatenate((late, unclear))
    if not low < other.min():
        raise ValueError(f"early at {low * 1e12:.3f} ps lies above a later decision "
                         f"at {other.min() * 1e12:.3f} ps")
    high = max(late.min(), unclear.max()) if unclear.size else late.min()
    return float((low + other.min()) / 2), float(low), float(high)


def offset_aperture(after_early, after_late):
    """Offset and aperture sigma from the records of both latch histories.

    after_early holds the decisions taken with the latch holding early, and
    after_late those with it holding late. The offset is the mean of the two
    flips. The aperture sigma is half the span of difference over which the
    decision is not set by the difference alone: half the span from the
    lowest to the highest end of the two flips' brackets, which holds every
    unclear decision too. Returns a dict of the figures in seconds."""
    flip_early, low_e, high_e = flip(after_early)
    flip_late, low_l, high_l = flip(after_late)
    span = [low_e, high_e, low_l, high_l]
    return {
        "offset": (flip_early + flip_late) / 2,
        "aperture": (max(span) - min(span)) / 2,
        "hysteresis": flip_late - flip_early,
        "flip_after_early": flip_early,
        "flip_after_late": flip_late,
        "bracket": max(high_e - low_e, high_l - low_l),
    }
