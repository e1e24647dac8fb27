# ----------------------------------------------------------------------------
# power.py    mean supply current and power over a time interval
# ----------------------------------------------------------------------------
"""Mean current and power of a supply source, from its ngspice branch current."""

import numpy as np

from .edges import _increasing


def _mean(t, values, t0, t1, what):
    """Mean of values over [t0, t1], by trapezoids, ends interpolated in."""
    t = _increasing(t, "time")
    values = np.asarray(values, dtype=float)
    if values.shape != t.shape:
        raise ValueError(f"time has {t.size} samples, {what} {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what} has a value that is not finite")
    if not t0 < t1:
        raise ValueError(f"empty interval [{t0}, {t1}]")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"interval [{t0}, {t1}] outside the data [{t[0]}, {t[-1]}]")

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    samples = np.interp(times, t, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2 / (t1 - t0))


def mean_current(t, current, t0, t1):
    """Mean of a current over [t0, t1], by trapezoids, in its own sign."""
    return _mean(t, current, t0, t1, "current")


def mean_power(t, i_supply, vdd, t0, t1):
    """Mean of -vdd * i_supply over [t0, t1], by trapezoids.

    ngspice counts a source's current from its plus node through the source, so
    a supply that delivers power has a negative current and gives a positive
    figure here. vdd is a number or the supply voltage vector."""
    t = _increasing(t, "time")
    current = np.asarray(i_supply, dtype=float)
    voltage = np.asarray(vdd, dtype=float)
    if voltage.ndim == 0:
        voltage = np.full(t.shape, voltage)
    if current.shape != t.shape or voltage.shape != t.shape:
        raise ValueError(f"time has {t.size} samples, current {current.size}, "
                         f"voltage {voltage.size}")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
        raise ValueError("current or voltage has a value that is not finite")
    return -_mean(t, voltage * current, t0, t1, "power")
