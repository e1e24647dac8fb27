# ----------------------------------------------------------------------------
# loop_plot.py    lock transient plot from a loop bench folder
# ----------------------------------------------------------------------------
"""Phase error against reference cycle for the settling and transistor runs."""

import os
import pathlib
import sys

import numpy as np


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: loop_plot.py RUN_FOLDER   (output path in LOOP_PLOT)")
    folder = pathlib.Path(sys.argv[1])
    output = os.environ.get("LOOP_PLOT")
    if not output:
        sys.exit("LOOP_PLOT is not set")

    settling = np.loadtxt(folder / "settling" / "settling_phase_error.txt", ndmin=2)
    locked = np.loadtxt(folder / "locked" / "locked_phase_error.txt", ndmin=2)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    errors = settling[:, 1] * 1e12
    cycles = np.arange(1, len(errors) + 1)
    means = np.convolve(errors, np.ones(4) / 4, mode="valid")
    axes.plot(cycles, errors, ".-", lw=0.8, label="settling run, behavioural DCO and divider")
    axes.plot(cycles[3:], means, lw=1.5, label="settling run, 4-cycle mean")
    axes.plot(np.arange(1, len(locked) + 1), locked[:, 1] * 1e12, "s-", ms=3, lw=0.8,
              label="transistor run, started in lock, narrow gear preset")
    axes.axhspan(-25, 25, color="0.9", zorder=0)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (ps)")
    axes.set_title("Fretick lock transient, typical corner")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    pathlib.Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    main()
