# ----------------------------------------------------------------------------
# step_response.py    model against transistors after a phase step
# ----------------------------------------------------------------------------
"""Model agreement on the phase-step response (Fretick architecture, section 7).

Both runs give the phase error (divided edge less reference edge) of the
same compared cycles, from the same codes, and from cycle step_cycle on the
reference comes step later. A positive step delays the reference, so the
phase error falls by it at the step."""

import numpy as np

WINDOW = 4              # cycles of each mean
SHOWN  = 0.5            # share of the step that each run must show at once


def window_means(errors, window=WINDOW):
    """Mean of each cycle and the window - 1 before it, from cycle window - 1."""
    return np.convolve(errors, np.ones(window) / window, mode="valid")


def _errors(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} phase errors must be a non-empty one-dimensional finite array")
    return values


def step_error_pct(model, transistor, step_cycle, step, window=WINDOW):
    """Largest difference of the window means after the step, in % of the step.

    The means compared are those of every cycle from step_cycle to the last
    that has window - 1 cycles before it, each of its cycle and those before
    it. Each run must move by at least
    SHOWN of the step, in the step's direction, from cycle step_cycle - 1 to
    step_cycle, so that a run that missed the step or carries the opposite
    sign fails here. Returns (percent, cycle, model mean, transistor mean) at
    the largest difference, the means in the unit of the errors."""
    model = _errors(model, "model")
    transistor = _errors(transistor, "transistor")
    if model.size != transistor.size:
        raise ValueError(f"{model.size} model cycles against {transistor.size} transistor cycles")
    if not (isinstance(window, (int, np.integer)) and window >= 1):
        raise ValueError(f"window {window} is not a positive integer")
    if model.size < window:
        raise ValueError(f"{model.size} cycles, fewer than the window of {window}")
    if not (isinstance(step_cycle, (int, np.integer)) and 1 <= step_cycle < model.size):
        raise ValueError(f"step cycle {step_cycle} outside 1 to {model.size - 1}")
    if not (np.isfinite(step) and step != 0):
        raise ValueError(f"step {step} is not a finite non-zero number")
    for name, errors in (("model", model), ("transistor", transistor)):
        jump = errors[step_cycle - 1] - errors[step_cycle]
        if not jump / step >= SHOWN:
            raise ValueError(f"the {name} run moves by {-jump:.4g} at the step of {step:.4g}, "
                             f"not by at least {SHOWN:g} of it against the step")

    first = max(step_cycle - (window - 1), 0)
    model_means = window_means(model, window)[first:]
    transistor_means = window_means(transistor, window)[first:]
    gaps = np.abs(model_means - transistor_means)
    worst = int(np.argmax(gaps))
    return (100 * gaps[worst] / abs(step), first + window - 1 + worst, model_means[worst],
            transistor_means[worst])
