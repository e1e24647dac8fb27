# ----------------------------------------------------------------------------
# model_files.py    period table and parameters for the model
# ----------------------------------------------------------------------------
"""The model's period table and parameter file, assembled and checked.

Rows are (coarse, fine, period_s). The table file holds periods in ps under
the header c,f,period_ps; the parameter file holds "name = value" lines."""

import math
import pathlib

from .table import COARSE_CODES, _bands

# codes every band must hold: both ends and the band search's fine code
REQUIRED_FINE = (0, 56, 63)

# parameters of the model, in the order written
PARAMS = (
    "dither_lsb",
    "restart_latency_ps",
    "bias_wake_ns",
    "divider_delay_ps",
    "divider_stopped_level",
    "code_latency_cycles",
    "detector_offset_ps",
    "detector_aperture_ps",
    "receiver_delay_ps",
    "replica_delay_ps",
)


# ----------------------------------------------------------------------------
# Period table
# ----------------------------------------------------------------------------
def assemble_table(*row_sets):
    """One row a code from several runs; a later set replaces an earlier one.

    Every band must hold the REQUIRED_FINE codes, and the period must not
    fall as the fine code rises."""
    merged = {}
    for rows in row_sets:
        for row in rows:
            if len(row) != 3:
                raise ValueError(f"row {row} is not (coarse, fine, period_s)")
            coarse, fine, period = row
            if coarse != int(coarse) or fine != int(fine):
                raise ValueError(f"row {row}: codes must be whole numbers")
            merged[(int(coarse), int(fine))] = float(period)
    rows = [(c, f, p) for (c, f), p in sorted(merged.items())]
    if not rows:
        raise ValueError("no rows")
    bands = _bands(rows)
    for coarse in range(COARSE_CODES):
        if coarse not in bands:
            raise ValueError(f"band {coarse} missing")
        missing = sorted(set(REQUIRED_FINE) - set(bands[coarse][0].tolist()))
        if missing:
            raise ValueError(f"band {coarse}: fine codes {missing} missing")
    return rows


def write_table(path, rows):
    """period_table.csv: header c,f,period_ps, one row a code."""
    rows = assemble_table(rows)
    lines = ["c,f,period_ps"] + [f"{c},{f},{p * 1e12:.4f}" for c, f, p in rows]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Rows (coarse, fine, period_s) of a period table file, checked."""
    lines = [line.strip() for line in pathlib.Path(path).read_text().splitlines()]
    lines = [line for line in lines if line]
    if not lines or lines[0].replace(" ", "") != "c,f,period_ps":
        raise ValueError(f"{path}: no header c,f,period_ps")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 3:
            raise ValueError(f"{path}: line {number} has {len(fields)} fields")
        try:
            rows.append((int(fields[0]), int(fields[1]), float(fields[2]) * 1e-12))
        except ValueError as exc:
            raise ValueError(f"{path}: line {number} unreadable: {line!r}") from exc
    return assemble_table(rows)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def write_params(path, values, comments=()):
    """model_params.txt with the given values in PARAMS order.

    Returns the names of PARAMS left out, which the caller must treat as a
    failure. An unknown name or a value that is not finite is an error."""
    unknown = sorted(set(values) - set(PARAMS))
    if unknown:
        raise ValueError(f"unknown parameters {unknown}")
    lines = [f"# {comment}" for comment in comments]
    for name in PARAMS:
        if name in values:
            value = float(values[name])
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite")
            lines.append(f"{name} = {value:.6g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return [name for name in PARAMS if name not in values]


def read_params(path):
    """Dict of every parameter in a file; a missing, repeated, unknown or
    unreadable line is an error."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in PARAMS:
            raise ValueError(f"{path}: line {number} unreadable: {line!r}")
        if name in values:
            raise ValueError(f"{path}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError as exc:
            raise ValueError(f"{path}: line {number} unreadable: {line!r}") from exc
        if not math.isfinite(values[name]):
            raise ValueError(f"{path}: {name} is not finite")
    missing = [name for name in PARAMS if name not in values]
    if missing:
        raise ValueError(f"{path}: {missing} missing")
    return values


# ----------------------------------------------------------------------------
# Lock code
# ----------------------------------------------------------------------------
def lock_code(rows, coarse, period, dither_lsb):
    """Integral code (fine * 16 + fraction) of the mean period nearest period.

    With fraction q of 16 the dither cell adds dither_lsb local fine steps in
    q of 16 cycles, so the mean period is T(f) + q / 16 * dither_lsb *
    (T(f + 1) - T(f)). Only adjacent measured codes of the band count, and
    the nearest mean must lie within a sixteenth of their step."""
    if not dither_lsb > 0:
        raise ValueError(f"dither step {dither_lsb} is not positive")
    band = dict((int(f), p) for c, f, p in assemble_table(rows) if c == coarse)
    best = None
    for fine, low in band.items():
        high = band.get(fine + 1)
        if high is None:
            continue
        step = high - low
        for fraction in range(16):
            miss = abs(low + fraction / 16 * dither_lsb * step - period)
            if best is None or miss < best[0]:
                best = (miss, 16 * fine + fraction, step)
    if best is None or best[0] > best[2] / 16:
        raise ValueError(f"band {coarse}: no adjacent measured codes hold "
                         f"{period * 1e12:.2f} ps")
    return best[1]
