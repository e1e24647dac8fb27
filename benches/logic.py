#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    logic bench: reset test and self-checking bench
# ----------------------------------------------------------------------------
"""Compile the logic with its reset bench in Icarus and run it, then run the
self-checking bench of the logic around the real-number model, and print the
figures of both. A missing tool, a failed compile or run, or a missing figure
exits non-zero."""

import pathlib
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                   # noqa: E402

ROOT  = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/logic_reset.sv"
TOP   = "logic_reset"
FIGURES = ("reset_unknowns",)
SELF_CHECK = ROOT / "model/logic_bench.py"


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


def parse(text, figures=FIGURES):
    """Figures printed as 'name = integer'; each of figures exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_]+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in figures:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"garbled figure: {line.strip()}")
        found[name] = int(value)
    missing = [name for name in figures if name not in found]
    if missing:
        raise LogicError("figures missing: " + ", ".join(missing))
    return found


def self_check(folder):
    """Case lines and the failures figure of the bench around the model."""
    try:
        proc = subprocess.run([sys.executable, str(SELF_CHECK), "--out", str(folder)],
                              capture_output=True, text=True, timeout=1800)
    except FileNotFoundError as exc:
        raise LogicError(f"self-checking bench missing: {exc}") from exc
    if proc.returncode != 0:
        raise LogicError("self-checking bench failed:\n" + proc.stdout + proc.stderr)
    cases = [line for line in proc.stdout.splitlines() if line.startswith("logic: ")]
    if not cases:
        raise LogicError("self-checking bench ran no case:\n" + proc.stdout)
    return cases, parse(proc.stdout, ("failures",))["failures"]


def main():
    with tempfile.TemporaryDirectory() as folder:
        figures = parse(run_bench(compile_bench(folder, rtl_sources())))
        cases, failures = self_check(pathlib.Path(folder) / "self_check")
    for name, value in figures.items():
        print(f"{name} = {value}")
    for line in cases:
        print(line)
    print(f"failures = {failures}    # self-checking bench around the model, {len(cases)} cases")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicError, subprocess.TimeoutExpired) as exc:
        print(f"logic bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_processor_time("logic")
