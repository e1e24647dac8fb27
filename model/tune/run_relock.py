#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_relock.py    cold-start and relock sweeps of the sequencer
# ----------------------------------------------------------------------------
"""Run the sequence bench through a cold start, standby and a wake with drift,
over N, the lock code's place in the fine band, drift and restart mismatch.
Print the worst relock counted from the wake write, the worst cold start from
the start write to the lock output, and the worst restart error after the
trim."""

import argparse
import itertools
import pathlib
import subprocess
import sys
import tempfile

ROOT   = pathlib.Path(__file__).resolve().parents[2]
BENCH  = ROOT / "tests/cases/rtl_loop_tb.sv"
RTL    = sorted((ROOT / "rtl").glob("fretick_*.sv"))
STANDBY, WAKE, FALLS = 500, 540, 600
TOLERANCE = 25.0
LIMIT     = 8
START     = 3
STATE_TRIM = 3
NO_PHASE  = 99999.0

# sweep: N, lock code in fine steps, drift in ppm of the period, mismatch in ps
NDIVS      = (16, 20, 24)
FINES      = (15, 35, 55)
DRIFTS     = (-720, -360, 0, 360, 720)
MISMATCHES = (-40, 0, 40)


class RelockError(RuntimeError):
    pass


# ---- bench ------------------------------------------------------------------
def compile_bench(folder):
    vvp = pathlib.Path(folder) / "relock.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "rtl_loop_tb", str(BENCH)]
    proc = subprocess.run(command + [str(path) for path in RTL], capture_output=True, text=True)
    if proc.returncode != 0 or proc.stderr.strip():
        raise RelockError("iverilog failed:\n" + proc.stdout + proc.stderr)
    return vvp


def f0_mhz(ndiv, fine):
    """Ring constant of the bench that puts the lock code of band 3 at this fine code."""
    return 40.0 * ndiv * (1 + 0.0014 * fine) * 14 / 17


def script_text(ndiv, relock, drift):
    lines = [f"2 01 {ndiv:04X}", "3 00 0005", f"{STANDBY} 00 0021", f"{WAKE} 00 0001",
             f"drift {(STANDBY + WAKE) // 2} {drift}"]
    if relock is not None:
        lines.insert(0, f"1 0B {relock:04X}")
    return "\n".join(lines) + "\n"


def rows(text):
    """(fall, state, lock, phase) of each line of the bench's trace."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["fall"]:
            continue
        try:
            found.append((int(words[1]), int(words[words.index("state") + 1]),
                          int(words[words.index("lock") + 1]),
                          float(words[words.index("phase") + 1])))
        except (ValueError, IndexError) as exc:
            raise RelockError(f"garbled trace line: {line}") from exc
    return found


def cold_start(trace):
    """Cycles from the start write (fall 3) to the lock output, and the first
    phase error after the trim's last restart."""
    lock = next((fall for fall, _, locked, _ in trace if locked), None)
    trim_end = max((fall for fall, state, _, _ in trace if state == STATE_TRIM), default=None)
    if lock is None or trim_end is None:
        return None, None
    error = next(phase for fall, _, _, phase in trace if fall > trim_end and phase != NO_PHASE)
    return lock - START + 1, error


def phases(text):
    """Phase errors (ps) of the comparisons after the wake, from the bench's trace."""
    values = [phase for fall, _, _, phase in rows(text) if fall > WAKE + 1]
    if len(values) < 8:
        raise RelockError("trace ends before the wake")
    return values


def relock_cycle(values):
    """Reference cycles from the wake write to the first 4-cycle mean from which
    all stay within the tolerance. The values begin at the second fall after the
    wake, and the first comparison comes 2.5 cycles after the wake, because run
    rises one fall after pd falls."""
    settled = None
    for k in range(3, len(values)):
        if abs(sum(values[k - 3:k + 1]) / 4) > TOLERANCE:
            settled = None
        elif settled is None:
            settled = k
    return None if settled is None else settled + 2


def run_case(vvp, folder, ndiv, fine, drift, mismatch, relock=None, figures=None):
    script = pathlib.Path(folder) / "script.txt"
    script.write_text(script_text(ndiv, relock, drift))
    command = ["vvp", "-n", str(vvp), f"+script={script}", f"+falls={FALLS}",
               f"+f0_mhz={f0_mhz(ndiv, fine):.4f}", f"+mismatch_ps={mismatch}"]
    proc = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if proc.returncode != 0:
        raise RelockError("vvp failed:\n" + proc.stdout + proc.stderr)
    if figures is not None:
        figures.append(cold_start(rows(proc.stdout)))
    return relock_cycle(phases(proc.stdout))


# ---- command ----------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--relock", metavar="HEX", help="RELOCK register value before the start")
    parser.add_argument("--limit", type=int, default=LIMIT, help="worst relock allowed")
    args = parser.parse_args(argv)
    relock = int(args.relock, 16) if args.relock else None

    worst, worst_case, starts = 0, None, []
    with tempfile.TemporaryDirectory() as folder:
        vvp = compile_bench(folder)
        for case in itertools.product(NDIVS, FINES, DRIFTS, MISMATCHES):
            cycles = run_case(vvp, folder, *case, relock=relock, figures=starts)
            cycles = 99 if cycles is None else cycles
            if cycles > worst:
                worst, worst_case = cycles, case
    print(f"cases = {len(NDIVS) * len(FINES) * len(DRIFTS) * len(MISMATCHES)}")
    print(f"worst_relock_cycles = {worst}")
    print("worst_case = N {}, fine {}, drift {} ppm, mismatch {} ps".format(*worst_case))
    if any(cycles is None for cycles, _ in starts):
        print("worst_cold_start_cycles = none")
        return 1
    print(f"worst_cold_start_cycles = {max(cycles for cycles, _ in starts)}")
    print(f"worst_trimmed_restart_error_ps = {max(abs(error) for _, error in starts):.1f}")
    return 0 if worst <= args.limit else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RelockError as exc:
        print(f"relock run failed: {exc}", file=sys.stderr)
        sys.exit(2)
