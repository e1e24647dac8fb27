# ----------------------------------------------------------------------------
# edges.py    threshold crossings and periods of a waveform
# ----------------------------------------------------------------------------
"""Edge times by linear interpolation between samples, and periods from them."""

import numpy as np


def _increasing(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{what} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what} has a value that is not finite")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{what} must be strictly increasing")
    return values


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, rising or falling.

    A sample exactly at level counts as above it. An empty array means the
    signal never crosses."""
    t = _increasing(t, "time")
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise ValueError(f"time has {t.size} samples and the signal {v.size}")
    if t.size < 2:
        raise ValueError("fewer than 2 samples")
    if not np.all(np.isfinite(v)):
        raise ValueError("signal has a value that is not finite")

    high = v >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rises(t, v, level, rearm):
    """Rising crossings of level, each counted only once v has fallen below
    rearm since the last one counted.

    A code change that kicks a node back through level on its rising edge
    makes a second crossing tens of picoseconds after the first, which
    crossings() counts as a cycle."""
    if not rearm < level:
        raise ValueError(f"rearm {rearm} must lie below level {level}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    found = crossings(t, v, level, rising=True)
    low = t[v < rearm]
    kept = []
    for edge in found:
        # a sample below rearm between the last counted rise and this one
        if not kept or np.searchsorted(low, edge) > np.searchsorted(low, kept[-1], side="right"):
            kept.append(edge)
    return np.array(kept)


def periods(edges):
    """Successive differences of edge times."""
    edges = _increasing(edges, "edge times")
    if edges.size < 2:
        raise ValueError(f"{edges.size} edges give no period")
    return np.diff(edges)


def lags(clocks, edges):
    """Time from the latest clock edge before each edge to that edge.

    Edges that come before the first clock edge are left out; none left is an
    error. Example: clocks at 0, 1, 2 ns and edges at 1.2 and 2.3 ns give lags
    of 0.2 and 0.3 ns."""
    clocks = _increasing(clocks, "clock edges")
    edges = _increasing(edges, "edges")
    if clocks.size == 0:
        raise ValueError("no clock edge")
    index = np.searchsorted(clocks, edges, side="right") - 1
    keep = index >= 0
    if not np.any(keep):
        raise ValueError("no edge comes after a clock edge")
    return edges[keep] - clocks[index[keep]]
