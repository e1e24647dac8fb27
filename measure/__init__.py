# ----------------------------------------------------------------------------
# __init__.py    measurements of simulated waveforms
# ----------------------------------------------------------------------------
"""Waveform measurements that the benches print as sign-off figures."""

from .correction import correction_signs, window_durations
from .edges import crossings, lags, periods
from .jitter import cc_jitter_pp
from .phase import LockError, lock_cycle, phase_errors
from .power import mean_power
from .table import (band_edges, fine_dnl_lsb, fine_step_s, fmax_hz, fmin_hz, integral_code,
                    overlap_min_pct, pair_overlap_pct)
from .waves import read_wrdata

__all__ = [
    "LockError",
    "band_edges",
    "cc_jitter_pp",
    "correction_signs",
    "crossings",
    "fine_dnl_lsb",
    "fine_step_s",
    "fmax_hz",
    "fmin_hz",
    "integral_code",
    "lags",
    "lock_cycle",
    "mean_power",
    "overlap_min_pct",
    "pair_overlap_pct",
    "periods",
    "phase_errors",
    "read_wrdata",
    "window_durations",
]
