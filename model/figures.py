# ----------------------------------------------------------------------------
# figures.py    lock time, jitter transfer and spur from model records
# ----------------------------------------------------------------------------
"""Measurement arithmetic of the model runner.

Times are in seconds and phase errors in seconds unless a name says otherwise."""

import math

import numpy as np

from measure.phase import LockError, lock_cycle

TOLERANCE = 25e-12
WINDOW    = 4


# ----------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------
def lock_index(errors, tolerance=TOLERANCE, window=WINDOW):
    """Index of the first error from which the loop is locked to the end.

    errors holds one phase error a reference cycle, None where the reference
    rise had no divided rise within half a period. Lock is the first cycle k
    from which every window-cycle mean of k and of every later cycle is
    within +-tolerance, so the cycles of its first mean are all paired. An
    unlocked end raises LockError."""
    errors = list(errors)
    if not errors:
        raise ValueError("no phase errors")
    gaps = [i for i, error in enumerate(errors) if error is None]
    first = gaps[-1] + 1 if gaps else 0
    tail = errors[first:]
    if len(tail) < window:
        raise LockError(f"only {len(tail)} paired cycles at the end, fewer than {window}")
    return first + lock_cycle(np.array(tail, dtype=float), window, tolerance) - 1


def worst(cases, key):
    """The case with the largest key; ties go to the first."""
    cases = list(cases)
    if not cases:
        raise ValueError("no cases")
    best = cases[0]
    for case in cases[1:]:
        if key(case) > key(best):
            best = case
    return best


def step_agreement(model, transistors, step):
    """Largest difference of two step responses, as a share of the step.

    model and transistors map cycle numbers to 4-cycle mean phase errors,
    cycle 1 being the first reference rise that carries the step; the
    cycles from 1 that both hold are compared. Returns a percentage."""
    if not step:
        raise ValueError("the step is zero")
    cycles = sorted(cycle for cycle in set(model) & set(transistors) if cycle >= 1)
    if not cycles:
        raise ValueError("the responses share no cycle after the step")
    values = [(model[cycle], transistors[cycle]) for cycle in cycles]
    if not all(math.isfinite(a) and math.isfinite(b) for a, b in values):
        raise ValueError("a response holds a value that is not finite")
    return 100 * max(abs(a - b) for a, b in values) / abs(step)


# ----------------------------------------------------------------------------
# Jitter transfer
# ----------------------------------------------------------------------------
def tone(times, values, frequency):
    """Complex amplitude of a tone at frequency in values sampled at times.

    Least squares of a + b cos + c sin; the result is b - jc, so that a
    sinusoid A sin(2 pi f t) gives -jA and A cos gives A."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 4:
        raise ValueError("times and values must be equal one-dimensional arrays of 4 or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("times and values must be finite")
    if not frequency > 0:
        raise ValueError(f"frequency {frequency} is not positive")
    angle = 2 * math.pi * frequency * times
    basis = np.column_stack([np.ones_like(times), np.cos(angle), np.sin(angle)])
    solution, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise ValueError("the samples do not resolve the tone")
    return complex(solution[1], -solution[2])


def transfer(times, reference, output, frequency):
    """Jitter transfer, output phase tone over reference phase tone."""
    incoming = tone(times, reference, frequency)
    if abs(incoming) == 0:
        raise ValueError("the reference carries no tone at this frequency")
    return tone(times, output, frequency) / incoming


def corner_frequency(frequencies, gains, level=1 / math.sqrt(2)):
    """First frequency, rising, at which the gain falls below level.

    Linear in dB against log frequency between the two sweep points around
    the crossing. A sweep that starts below the level or never falls below it
    raises ValueError."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or frequencies.size < 2:
        raise ValueError("frequencies and gains must be equal arrays of 2 or more")
    if np.any(np.diff(frequencies) <= 0) or np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive and rising")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ValueError("gains must be positive and finite")
    if gains[0] < level:
        raise ValueError(f"gain {gains[0]:.3f} at the first frequency is already below {level:.3f}")
    below = np.flatnonzero(gains < level)
    if not below.size:
        raise ValueError(f"gain never falls below {level:.3f} up to {frequencies[-1]:.4g} Hz")
    upper = below[0]
    lower = upper - 1
    db = 20 * np.log10(gains[[lower, upper]])
    target = 20 * math.log10(level)
    share = (db[0] - target) / (db[0] - db[1])
    logs = np.log10(frequencies[[lower, upper]])
    return float(10 ** (logs[0] + share * (logs[1] - logs[0])))


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------
def spur_dbc(edges, frequency):
    """Sideband at +-frequency of the carrier, dBc, from rising edge times.

    The phase of each edge is its time less a straight line fitted to all of
    them, in radians of the carrier. A phase tone of peak theta gives
    sidebands of theta / 2 each, for theta well below one radian."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 16:
        raise ValueError("at least 16 edge times are needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and rising")
    if not frequency > 0:
        raise ValueError(f"frequency {frequency} is not positive")
    count = np.arange(edges.size)
    slope, intercept = np.polyfit(count, edges, 1)
    carrier = 1 / slope
    span = edges[-1] - edges[0]
    if frequency * span < 4:
        raise ValueError("the edges span fewer than 4 periods of the spur")
    radians = 2 * math.pi * carrier * (edges - (slope * count + intercept))
    peak = abs(tone(edges, radians, frequency))
    if peak == 0:
        return -math.inf
    return 20 * math.log10(peak / 2)
