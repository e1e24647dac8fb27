#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_tune.py    gear tuning sweep around the logic
# ----------------------------------------------------------------------------
"""Compile and run the tuning bench, and print the worst case of each pairing."""

import argparse
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "model/tune/tune_bench.sv"
RTL = sorted((ROOT / "rtl").glob("fretick_*.sv"))
CYCLES = 56
LIMIT = 30
MEAN_LIMIT = 12.0
COLUMNS = ("case", "ndiv", "delta_ps", "codes", "offset_lsb", "phase_ps", "fraction", "lock_cycle",
           "c2c_max_ps", "c2c_pp_ps", "tail_mean_ps")
SETTINGS = ("acquire", "leave", "intermediate", "track", "narrow")


class TuneError(RuntimeError):
    pass


# ---- bench ------------------------------------------------------------------
def compile_bench(folder):
    vvp = pathlib.Path(folder) / "tune.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "tune_bench", str(BENCH)]
    command += [str(path) for path in RTL]
    proc = subprocess.run(command, capture_output=True, text=True)
    if proc.returncode != 0 or proc.stderr.strip():
        raise TuneError("iverilog failed:\n" + proc.stdout + proc.stderr)
    return vvp


def run_bench(vvp, overrides):
    command = ["vvp", "-n", str(vvp)] + [f"+{name}={value}" for name, value in overrides.items()]
    proc = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if proc.returncode != 0:
        raise TuneError("vvp failed:\n" + proc.stdout + proc.stderr)
    return proc.stdout


# ---- results ----------------------------------------------------------------
def parse(text):
    """Rows of the sweep as dicts; a missing header or a garbled row raises."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    header = [i for i, words in enumerate(lines) if tuple(words) == COLUMNS]
    if not header:
        raise TuneError("no result header in the bench output")
    rows = []
    for words in lines[header[0] + 1:]:
        if words[0] == "trace":
            continue
        if len(words) != len(COLUMNS):
            raise TuneError(f"garbled row: {' '.join(words)}")
        row = dict(zip(COLUMNS, words))
        for key in ("case", "ndiv", "offset_lsb", "fraction", "lock_cycle"):
            row[key] = int(row[key])
        for key in ("delta_ps", "phase_ps", "c2c_max_ps", "c2c_pp_ps", "tail_mean_ps"):
            row[key] = float(row[key])
        rows.append(row)
    if not rows:
        raise TuneError("no result rows in the bench output")
    return rows


def pairing(row):
    edge = "late" if row["phase_ps"] > 0 else "early"
    return f"{row['codes']} {edge}"


def worst_by_pairing(rows):
    """Per pairing: the row with the latest lock, and the worst jitter figures."""
    table = {}
    for row in rows:
        entry = table.setdefault(pairing(row), {"rows": []})
        entry["rows"].append(row)
    for entry in table.values():
        group = entry["rows"]
        entry["lock"] = max(group, key=lambda r: (r["lock_cycle"], -r["case"]))
        entry["c2c_max_ps"] = max(r["c2c_max_ps"] for r in group)
        entry["c2c_pp_ps"] = max(r["c2c_pp_ps"] for r in group)
        entry["tail_mean_ps"] = max(r["tail_mean_ps"] for r in group)
        entry["mean_lock"] = sum(r["lock_cycle"] for r in group) / len(group)
        entry["missed"] = sum(1 for r in group if r["lock_cycle"] > CYCLES)
    return table


def lock_text(cycle):
    return "none" if cycle > CYCLES else str(cycle)


def report(rows):
    table = worst_by_pairing(rows)
    lines = ["| Codes, edge | Worst lock (cycle) | At delta, fraction | Mean lock | No lock "
             "| Worst c2c step (ps) | c2c pp (ps) | Tail 4-cycle mean (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for name in sorted(table):
        entry = table[name]
        worst = entry["lock"]
        lines.append(f"| {name} | {lock_text(worst['lock_cycle'])} | {worst['delta_ps']:.1f} ps, "
                     f"{worst['fraction']} | {entry['mean_lock']:.1f} | {entry['missed']} | "
                     f"{entry['c2c_max_ps']:.2f} | {entry['c2c_pp_ps']:.2f} | "
                     f"{entry['tail_mean_ps']:.1f} |")
    lines.append("")
    lines.append("| N | Offset (LSB) | Worst lock (cycle) | Worst locked 4-cycle mean (ps) |")
    lines.append("|---|---|---|---|")
    for ndiv, offset in sorted({(r["ndiv"], r["offset_lsb"]) for r in rows}):
        group = [r for r in rows if (r["ndiv"], r["offset_lsb"]) == (ndiv, offset)]
        locked = [r["tail_mean_ps"] for r in group if r["lock_cycle"] <= CYCLES]
        lines.append(f"| {ndiv} | {offset} | {lock_text(max(r['lock_cycle'] for r in group))} | "
                     + (f"{max(locked):.1f} |" if locked else "none |"))
    worst = max(row["lock_cycle"] for row in rows)
    lines.append("")
    lines.append(f"cases = {len(rows)}")
    lines.append(f"worst_lock_cycle = {lock_text(worst)}")
    lines.append(f"worst_c2c_step_ps = {max(r['c2c_max_ps'] for r in rows):.3f}")
    locked = [r["tail_mean_ps"] for r in rows if r["lock_cycle"] <= CYCLES]
    mean = max(locked) if locked else float("inf")
    lines.append(f"worst_locked_mean_ps = {mean:.2f}" if locked else "worst_locked_mean_ps = none")
    return "\n".join(lines), worst, mean


# ---- command ----------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for name in SETTINGS:
        parser.add_argument(f"--{name}", metavar="HEX",
                            help=f"write this value to the {name} register before each case")
    parser.add_argument("--offset", type=int, metavar="LSB",
                        help="start codes this many integral LSB off the lock code (32)")
    parser.add_argument("--phase", type=int, metavar="PS", help="start phase error in ps (312)")
    parser.add_argument("--ndiv", type=int, metavar="N", help="run this N alone (16, 20 or 24)")
    parser.add_argument("--parities", type=int, metavar="MASK",
                        help="offsets run: 1 the even offset, 2 the odd one below it, 3 both")
    parser.add_argument("--trace", type=int, metavar="CASE", help="print the windows of one case")
    parser.add_argument("--limit", type=int, default=LIMIT, help="worst lock cycle allowed")
    parser.add_argument("--mean-limit", type=float, default=MEAN_LIMIT,
                        help="worst locked 4-cycle mean allowed, ps (cycles 41 to 56)")
    args = parser.parse_args(argv)

    overrides = {name: getattr(args, name) for name in SETTINGS if getattr(args, name)}
    for name in ("offset", "phase", "trace", "ndiv", "parities"):
        if getattr(args, name) is not None:
            overrides[name] = getattr(args, name)
    with tempfile.TemporaryDirectory() as folder:
        output = run_bench(compile_bench(folder), overrides)
    if args.trace is not None:
        print("\n".join(line for line in output.splitlines() if line.startswith("trace")))
    text, worst, mean = report(parse(output))
    print(text)
    return 0 if worst <= args.limit and mean <= args.mean_limit else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TuneError as exc:
        print(f"tuning run failed: {exc}", file=sys.stderr)
        sys.exit(2)
