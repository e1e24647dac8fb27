# ----------------------------------------------------------------------------
# jitter.py    cycle-to-cycle jitter of a clock
# ----------------------------------------------------------------------------
"""Peak-to-peak cycle-to-cycle jitter from rising edge times."""

import numpy as np

from .edges import _increasing, periods


def cc_jitter_pp(edges, t_from, t_to):
    """Largest less smallest difference of successive periods, in seconds.

    Only edges in [t_from, t_to] count."""
    if not t_to > t_from:
        raise ValueError(f"empty interval [{t_from}, {t_to}]")
    edges = _increasing(edges, "edge times")
    inside = edges[(edges >= t_from) & (edges <= t_to)]

    period = periods(inside)
    if period.size < 3:
        raise ValueError(f"{period.size} periods in [{t_from}, {t_to}], at least 3 needed")
    step = np.diff(period)
    return float(step.max() - step.min())
