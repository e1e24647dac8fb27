# ----------------------------------------------------------------------------
# latency.py    delays, latencies and settling from edge times
# ----------------------------------------------------------------------------
"""Restart latency, block delays, code latency and bias wake time."""

import numpy as np

from .edges import _increasing, lags


def first_after(edges, time_s, what="edge"):
    """First edge later than time_s."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > time_s]
    if later.size == 0:
        raise ValueError(f"no {what} after {time_s:.4e} s")
    return float(later[0])


def restart_latency(run_rises, ref_rises, osc_rises):
    """Release (first reference rise after run rises) to the first osc rise.

    Returns (latency, release). Example: run up at 0.3 ns, reference rises at
    1 and 26 ns, osc rises from 1.8 ns give 0.8 ns from 1 ns."""
    run_rises = np.asarray(run_rises, dtype=float)
    if run_rises.size == 0:
        raise ValueError("run never rose")
    release = first_after(ref_rises, run_rises[0], "reference rise after run rose")
    return first_after(osc_rises, release, "osc rise after the release") - release, release


def stopped_level(t, v, run_rise, vdd, margin=0.1):
    """Level of a node while run is low, 0 or 1, from every sample before run rises.

    Every sample must lie within margin * vdd of one rail, the same one.
    Example: div_clk at 1.19 V of 1.2 V before run rises at 0.3 ns gives 1."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if not vdd > 0:
        raise ValueError(f"supply {vdd} V is not positive")
    before = v[t < run_rise]
    if before.size == 0:
        raise ValueError(f"no sample before run rose at {run_rise:.4e} s")
    if np.all(before > (1 - margin) * vdd):
        return 1
    if np.all(before < margin * vdd):
        return 0
    raise ValueError(f"level {before.min():.3f} to {before.max():.3f} V before run rose, "
                     f"not within {margin:.0%} of one rail of {vdd} V")


def edge_delay(launch, arrive, t_from=None, t_to=None):
    """Median time from the latest launch edge to each arrival in [t_from, t_to].

    Arrivals before the first launch edge are left out. Example: launches at
    0, 1, 2 ns and arrivals at 1.2 and 2.3 ns give 0.25 ns."""
    arrive = _increasing(arrive, "arrival edges") if len(arrive) else np.asarray(arrive, float)
    low = -np.inf if t_from is None else t_from
    high = np.inf if t_to is None else t_to
    inside = arrive[(arrive >= low) & (arrive <= high)]
    if inside.size == 0:
        raise ValueError(f"no arrival edge in [{low:.4e}, {high:.4e}] s")
    return float(np.median(lags(launch, inside)))


def code_latency_cycles(osc_rises, toggle, change):
    """osc rises after the load toggle up to and including the bank change.

    A bank that changes on the second osc rise after the toggle gives 2."""
    osc_rises = _increasing(osc_rises, "osc rises")
    if not change > toggle:
        raise ValueError(f"bank change at {change:.4e} s is not after the toggle at {toggle:.4e} s")
    count = int(np.count_nonzero((osc_rises > toggle) & (osc_rises <= change)))
    if count == 0:
        raise ValueError("no osc rise between the toggle and the bank change")
    return count


def settling_time(t, v, t_start, share=0.01, hold=0.2):
    """Time from t_start until v stays within share of its final value.

    The final value is the last sample. The signal must hold within the band
    for at least the last `hold` share of the span after t_start, else the
    record is too short to show it settled. Returns 0 when it never leaves."""
    t = _increasing(t, "time")
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise ValueError(f"time has {t.size} samples and the signal {v.size}")
    if not np.all(np.isfinite(v)):
        raise ValueError("signal has a value that is not finite")
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"start {t_start:.4e} s outside the data")
    if not 0 < share < 1:
        raise ValueError(f"share {share} is not between 0 and 1")

    final = v[-1]
    band = share * abs(final)
    if band == 0:
        raise ValueError("final value is zero, so no share of it bounds the settling")
    after = t >= t_start
    times, values = t[after], v[after]
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= times.size:
        raise ValueError("signal ends outside its band")
    # interpolated entry into the band
    v0, v1 = values[last] - final, values[last + 1] - final
    edge = band if v0 > 0 else -band
    t0, t1 = times[last], times[last + 1]
    entry = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    if times[-1] - entry < hold * (times[-1] - t_start):
        raise ValueError("record too short to show the signal settled")
    return float(entry - t_start)
