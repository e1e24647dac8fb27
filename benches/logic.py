#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    logic bench: Icarus reset test of the RTL
# ----------------------------------------------------------------------------
"""Compile the logic with its reset bench in Icarus, run it and print the
figures. A missing tool, a failed compile or run, or a missing figure exits
non-zero."""

import pathlib
import re
import subprocess
import sys
import tempfile

ROOT  = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/logic_reset.sv"
TOP   = "logic_reset"
FIGURES = ("reset_unknowns",)


class LogicError(RuntimeError):
    pass


def rtl_sources(root=ROOT):
    sources = sorted((root / "rtl").glob("fretick_*.sv"))
    if not sources:
        raise LogicError(f"no RTL in {root / 'rtl'}")
    return sources


def compile_bench(folder, sources, bench=BENCH, top=TOP):
    vvp = pathlib.Path(folder) / "logic_reset.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(vvp), "-s", top, str(bench)]
    try:
        proc = subprocess.run(command + [str(path) for path in sources], capture_output=True,
                              text=True, timeout=300)
    except FileNotFoundError as exc:
        raise LogicError(f"iverilog missing: {exc}") from exc
    if proc.returncode != 0 or proc.stderr.strip():
        raise LogicError("iverilog failed:\n" + proc.stdout + proc.stderr)
    return vvp


def run_bench(vvp):
    try:
        proc = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                              timeout=600)
    except FileNotFoundError as exc:
        raise LogicError(f"vvp missing: {exc}") from exc
    if proc.returncode != 0:
        raise LogicError("vvp failed:\n" + proc.stdout + proc.stderr)
    return proc.stdout


def parse(text):
    """Figures printed as 'name = integer'; each of FIGURES exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_]+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"garbled figure: {line.strip()}")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LogicError("figures missing: " + ", ".join(missing))
    return found


def main():
    with tempfile.TemporaryDirectory() as folder:
        figures = parse(run_bench(compile_bench(folder, rtl_sources())))
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicError, subprocess.TimeoutExpired) as exc:
        print(f"logic bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
