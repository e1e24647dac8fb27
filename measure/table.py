# ----------------------------------------------------------------------------
# table.py    DCO range, band overlap and fine step from a period table
# ----------------------------------------------------------------------------
"""Figures of the DCO period table, rows of (coarse, fine, period_s)."""

import numpy as np

COARSE_CODES = 16
FINE_CODES   = 64
FINE_SLOW    = FINE_CODES - 1


def _bands(rows):
    """Dict coarse -> (fine codes, periods), sorted by fine code."""
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] == 0:
        raise ValueError("rows must be (coarse, fine, period_s) triples")
    if not np.all(np.isfinite(table)):
        raise ValueError("period table has a value that is not finite")
    coarse, fine, period = table.T
    if np.any(coarse != np.round(coarse)) or np.any(fine != np.round(fine)):
        raise ValueError("codes must be whole numbers")
    if np.any((coarse < 0) | (coarse >= COARSE_CODES) | (fine < 0) | (fine >= FINE_CODES)):
        raise ValueError(f"code outside coarse 0 to {COARSE_CODES - 1} or fine 0 to {FINE_SLOW}")
    if np.any(period <= 0):
        raise ValueError("period not positive")

    bands = {}
    for code in np.unique(coarse).astype(int):
        member = coarse == code
        order = np.argsort(fine[member])
        codes = fine[member][order].astype(int)
        times = period[member][order]
        if np.any(np.diff(codes) == 0):
            raise ValueError(f"band {code}: fine code given twice")
        # fine 63 is the slowest code
        if np.any(np.diff(times) < 0):
            raise ValueError(f"band {code}: period not monotonic in fine code")
        bands[code] = (codes, times)
    return bands


def _period(band, code, fine):
    codes, times = band
    found = np.flatnonzero(codes == fine)
    if not found.size:
        raise ValueError(f"band {code}: fine code {fine} missing")
    return times[found[0]]


# ----------------------------------------------------------------------------
# Range and overlap
# ----------------------------------------------------------------------------
def measured_edges(rows):
    """Dict coarse -> (f_low_hz at fine 63, f_high_hz at fine 0), each band
    that the rows hold."""
    return {code: (1 / _period(band, code, FINE_SLOW), 1 / _period(band, code, 0))
            for code, band in _bands(rows).items()}


def band_edges(rows):
    """measured_edges of a table that must hold every band."""
    edges = measured_edges(rows)
    missing = sorted(set(range(COARSE_CODES)) - set(edges))
    if missing:
        raise ValueError(f"coarse bands missing: {missing}")
    return edges


def fmin_measured_hz(rows):
    """Lowest frequency over the bands measured, at fine 63."""
    return min(low for low, high in measured_edges(rows).values())


def fmax_measured_hz(rows):
    """Highest frequency over the bands measured, at fine 0."""
    return max(high for low, high in measured_edges(rows).values())


def least_overlap_pct(rows, lower_bands):
    """Least overlap of each of lower_bands with the next band up, both of
    which the rows must hold."""
    edges = measured_edges(rows)
    missing = sorted({c for code in lower_bands for c in (code, code + 1)} - set(edges))
    if not lower_bands or missing:
        raise ValueError(f"overlap of bands {list(lower_bands)} needs bands missing: {missing}")
    return min(pair_overlap_pct(edges[code], edges[code + 1]) for code in lower_bands)


def fmin_hz(rows):
    """Lowest frequency over every band at fine 63."""
    return min(low for low, high in band_edges(rows).values())


def fmax_hz(rows):
    """Highest frequency over every band at fine 0."""
    return max(high for low, high in band_edges(rows).values())


def overlap_min_pct(rows):
    """Smallest overlap of adjacent coarse bands, percent of the wider one."""
    edges = band_edges(rows)
    return min(pair_overlap_pct(edges[code], edges[code + 1]) for code in range(COARSE_CODES - 1))


def pair_overlap_pct(lower, upper):
    """Overlap of a band and the next faster one, each (f_low_hz, f_high_hz),
    percent of the wider one; negative where a gap lies between them."""
    (low, high), (next_low, next_high) = lower, upper
    wider = max(high - low, next_high - next_low)
    if not (high > low and next_high > next_low):
        raise ValueError(f"band edges out of order: {lower}, {upper}")
    return (high - next_low) / wider * 100


# ----------------------------------------------------------------------------
# Fine step
# ----------------------------------------------------------------------------
def fine_step_s(rows, f_target):
    """Period step per fine code between the measured codes either side of f_target.

    The band is the one whose middle, halfway between the fastest and slowest
    frequencies measured in it, is nearest f_target."""
    if not f_target > 0:
        raise ValueError(f"target frequency {f_target} is not positive")
    bands = {code: band for code, band in _bands(rows).items() if band[0].size >= 2}
    if not bands:
        raise ValueError("no band with two fine codes")

    def distance(code):
        times = bands[code][1]
        return abs((1 / times[0] + 1 / times[-1]) / 2 - f_target)

    code = min(bands, key=distance)
    codes, times = bands[code]
    target = 1 / f_target
    if not times[0] <= target <= times[-1]:
        raise ValueError(f"band {code}: {f_target / 1e6:.1f} MHz outside the fine codes "
                         f"measured, {codes[0]} to {codes[-1]}")

    above = min(max(np.searchsorted(times, target, side="right"), 1), codes.size - 1)
    return float((times[above] - times[above - 1]) / (codes[above] - codes[above - 1]))


def fine_dnl_lsb(rows, coarse):
    """Worst |step / mean step - 1| over the 64 fine codes of one band."""
    bands = _bands(rows)
    if coarse not in bands:
        raise ValueError(f"coarse band {coarse} missing")
    codes, times = bands[coarse]
    if codes.size != FINE_CODES:
        raise ValueError(f"band {coarse}: {codes.size} of {FINE_CODES} fine codes")

    step = np.diff(times)
    mean_step = (times[-1] - times[0]) / FINE_SLOW
    if not mean_step > 0:
        raise ValueError(f"band {coarse}: period does not change over the fine codes")
    return float(np.max(np.abs(step / mean_step - 1)))


# ----------------------------------------------------------------------------
# Lock code
# ----------------------------------------------------------------------------
def integral_code(fines, periods, dither, target):
    """Integral code 16 * fine + fraction whose mean period lies nearest target.

    fines are consecutive fine codes and periods theirs. A fraction q of code
    f switches the dither cell on for q of 16 cycles, so the mean period is
    T(f) + q / 16 * dither * (T(f + 1) - T(f)), with dither the cell's step
    as a share of the local fine step. The last code takes no fraction.
    Example: codes 10 and 11 at 1000 and 1002 ps, dither 0.5 and a target
    of 1000.5 ps give 16 * 10 + 8."""
    fines = np.asarray(fines)
    periods = np.asarray(periods, dtype=float)
    if fines.ndim != 1 or fines.size < 2 or periods.shape != fines.shape:
        raise ValueError("two or more fine codes, each with one period, needed")
    if np.any(fines != np.round(fines)) or np.any(np.diff(fines) != 1):
        raise ValueError("fine codes must be consecutive whole numbers")
    if fines[0] < 0 or fines[-1] > FINE_SLOW:
        raise ValueError(f"fine code outside 0 to {FINE_SLOW}")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("period not finite and positive")
    if np.any(np.diff(periods) <= 0):
        raise ValueError("period not rising with the fine code")
    if not 0 < dither < 2:
        raise ValueError(f"dither step {dither} is not between 0 and 2 fine steps")
    if not periods[0] <= target <= periods[-1]:
        raise ValueError(f"target {target:.4e} s outside the periods measured")

    fraction = np.arange(16) / 16
    step = np.diff(periods)
    means = periods[:-1, None] + fraction[None, :] * dither * step[:, None]
    codes = 16 * fines[:-1, None].astype(int) + np.arange(16)[None, :]
    means = np.append(means.ravel(), periods[-1])
    codes = np.append(codes.ravel(), 16 * int(fines[-1]))
    return int(codes[np.argmin(np.abs(means - target))])
