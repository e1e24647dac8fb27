# ----------------------------------------------------------------------------
# waves.py    ngspice wrdata files into named vectors
# ----------------------------------------------------------------------------
"""Vectors of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""

import pathlib

import numpy as np


def read_wrdata(path):
    """Return a dict of vector name to numpy array, the scale (time) first."""
    path = pathlib.Path(path)
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in {names}")
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: no vector names, set wr_vecnames before wrdata")

    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: no data rows")
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}: row {number} has {len(fields)} values "
                             f"for {len(names)} names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric value ({error})") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value not finite")

    return {name: data[:, column] for column, name in enumerate(names)}
