# ----------------------------------------------------------------------------
# restart.py    restart replica delay and restart residual
# ----------------------------------------------------------------------------
"""The replica's delay and what is left of the restart error after it.

After a restart at reference rise t0 the divider launches its first rise at
osc rise N + 1, so a ring at the lock period T puts that rise at t0 + N T plus
the restart latency and the divider's delay. The detector compares it with
ref_late, the reference delayed by the replica. The residual is the first
divided rise less t0 + N T + the replica's delay, the error that the restart
trim must cover."""

import numpy as np

from .edges import _increasing


def replica_delay(ref_rises, late_rises, limit):
    """Delay from the last reference rise to the ref_late rise after it.

    The last pair is taken, because the replica's first cycle starts from
    its operating point. A ref_late rise more than limit after the reference
    rise, or none, is an error. Example: reference rises at 1 and 26 ns and
    ref_late rises at 1.1 and 27.05 ns give 1.05 ns."""
    ref_rises = _increasing(ref_rises, "reference rises")
    late_rises = _increasing(late_rises, "ref_late rises")
    if ref_rises.size == 0:
        raise ValueError("no reference rise")
    last = ref_rises[-1]
    after = late_rises[late_rises > last]
    if after.size == 0:
        raise ValueError(f"no ref_late rise after the reference rise at {last:.4e} s")
    delay = float(after[0] - last)
    if delay > limit:
        raise ValueError(f"ref_late rises {delay:.4e} s after the reference, beyond {limit:.4e} s")
    return delay


def settled_period(osc_rises, t_from, count):
    """Mean of the last count osc periods after t_from."""
    osc_rises = _increasing(osc_rises, "osc rises")
    later = osc_rises[osc_rises > t_from]
    if later.size < count + 1:
        raise ValueError(f"{later.size} osc rises after {t_from:.4e} s, {count + 1} needed")
    return float((later[-1] - later[-count - 1]) / count)


def restart_residual(release, osc_rises, div_rises, divide, period, delay):
    """First divided rise after the release less release + divide * period + delay.

    The first divided rise must follow osc rise divide + 1 and come before
    rise divide + 2, else the divider did not count as a restart needs."""
    osc_rises = _increasing(osc_rises, "osc rises")
    div_rises = _increasing(div_rises, "divided rises")
    if not divide > 0 or not period > 0:
        raise ValueError(f"divide {divide} and period {period} must be positive")
    osc_after = osc_rises[osc_rises > release]
    div_after = div_rises[div_rises > release]
    if div_after.size == 0:
        raise ValueError("no divided rise after the release")
    if osc_after.size < divide + 2:
        raise ValueError(f"{osc_after.size} osc rises after the release, {divide + 2} needed")
    first = div_after[0]
    launched = int(np.count_nonzero(osc_after < first))
    if launched != divide + 1:
        raise ValueError(f"first divided rise follows osc rise {launched}, not {divide + 1}")
    return float(first - (release + divide * period + delay))


def worst_residual(residuals):
    """Index of the residual farthest from 0, its sign kept by the caller.

    Of two equally far, the first is taken. Example: 12, -31 and 25 ps give
    index 1 (-31 ps)."""
    values = np.asarray(residuals, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no residual to pick from")
    if not np.all(np.isfinite(values)):
        raise ValueError("a residual is not finite")
    return int(np.argmax(np.abs(values)))
