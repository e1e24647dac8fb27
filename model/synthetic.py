#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# synthetic.py    synthetic parameter files for the model
# ----------------------------------------------------------------------------
"""Write a synthetic period_table.csv and model_params.txt into a folder.

The table is T(c, f) = T0 / (1 + 0.07 c) * (1 + 0.0015 f), about 800 MHz at
coarse 7, fine 32, the synthetic default of the behavioural DCO. The
replica's delay is the restart latency and the divider's delay, so that a
restart at the lock code leaves no error before the trim. div_clk is held
high while run is low, as the transistor divider holds it at the five
corners (divider block bench, stopped_level, 2026-12-24, schematic). The
files serve the model's tests and the logic bench, which has no corner."""

import argparse
import pathlib

T0_PS       = 1777.0
COARSE_GAIN = 0.07
FINE_GAIN   = 0.0015
FINE_CODES  = (0, 8, 16, 24, 32, 40, 48, 56, 63)

PARAMS = {
    "dither_lsb":           1.0,
    "restart_latency_ps":   876.0,
    "bias_wake_ns":         5.0,
    "divider_delay_ps":     150.0,
    "divider_stopped_level": 1,
    "code_latency_cycles":  3,
    "detector_offset_ps":   2.0,
    "detector_aperture_ps": 0.5,
    "receiver_delay_ps":    250.0,
    "replica_delay_ps":     1026.0,
}


def period_ps(coarse, fine, t0=T0_PS):
    return t0 / (1 + COARSE_GAIN * coarse) * (1 + FINE_GAIN * fine)


def write(folder, t0=T0_PS, codes=FINE_CODES, **changes):
    """Write both files into folder; changes replace parameter values."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "period_table.csv"
    params = folder / "model_params.txt"
    rows = [f"{c},{f},{period_ps(c, f, t0):.4f}" for c in range(16) for f in codes]
    table.write_text("c,f,period_ps\n" + "\n".join(rows) + "\n")
    values = dict(PARAMS, **changes)
    lines = ["# synthetic parameters, written by model/synthetic.py"]
    lines += [f"{name} = {value}" for name, value in values.items()]
    params.write_text("\n".join(lines) + "\n")
    return table, params


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--t0", type=float, default=T0_PS, help="period at coarse 0, fine 0 (ps)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="replace one parameter")
    args = parser.parse_args()
    changes = {}
    for item in args.set:
        name, _, value = item.partition("=")
        if name not in PARAMS or not value:
            parser.error(f"unknown or empty parameter: {item}")
        changes[name] = float(value)
    for path in write(args.folder, args.t0, **changes):
        print(path)
