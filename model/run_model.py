#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_model.py    real-number loop model around the logic
# ----------------------------------------------------------------------------
"""Run the real-number model around the logic and print its figures.

Every figure comes from the model: the blocks of model/ with the parameters
that the model bench measured at one corner, around the RTL of rtl/. Each case
runs a fixed number of reference cycles from a fixed seed."""

import argparse
import math
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.phase import LockError                          # noqa: E402
from model import figures                                    # noqa: E402

BLOCKS = [ROOT / "model" / name for name in (
    "model_files.sv", "model_dco.sv", "model_dither_gate.sv", "model_divider.sv",
    "model_delay.sv", "model_detector.sv", "model_bench.sv")]

# ---- loop -------------------------------------------------------------------
T_REF      = 25e-9          # 40 MHz reference
FS         = 1e-15
PS         = 1e-12
DIVIDERS   = (16, 20, 24)
NOMINAL_N  = 20
POSITIONS  = ("search", "fine2", "fine61")   # relock lock codes: the search's, both fine ends
DRIFTS     = (0.5, -0.5)    # DCO drift in standby, local fine steps
PARAMETER_KEYS = ("dither_lsb", "restart_latency_ps", "bias_wake_ns", "divider_delay_ps",
                  "divider_stopped_level", "code_latency_cycles", "detector_offset_ps", "detector_aperture_ps",
                  "receiver_delay_ps", "replica_delay_ps")

# ---- counts of reference cycles ---------------------------------------------
COLD_CYCLES    = 1200       # cold start run after the start write
CONFIRM        = 64         # locked cycles that must follow a lock
LOCK_CYCLES    = 800        # most cycles to the lock flag from preset codes
STANDBY_CYCLES = 16
RELOCK_CYCLES  = 200        # run after the wake request
SPUR_CYCLES    = 2048
TONE_SETTLE    = 128
TONE_CYCLES    = 512
TONE_PS        = 10.0
TONE_STEPS     = (4, 8, 13, 19, 26, 32, 38, 45, 51, 64, 77, 102, 128)

# ---- registers (Fretick registers, section 2) -------------------------------
CONTROL    = 0x00
DIVIDER    = 0x01
CODES      = 0x02
RUN        = 0x0001
CLOSE      = 0x0002
START      = 0x0004
STANDBY    = 0x0020
GEAR_MASK  = 0x0007
GEARS      = {"acquisition": 0, "intermediate": 1, "tracking": 2, "narrow": 3, "relock": 4}


class ModelError(RuntimeError):
    """The model could not run, or a case could not be measured."""


class RunStopped(ModelError):
    """A model run stopped before its end, so the simulation failed."""


class NoLock(ModelError):
    """A case ran to its end without lock."""


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------
def read_params(path):
    """model_params.txt as a dict; a missing file or key or a garbled line raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or name not in PARAMETER_KEYS:
            raise ModelError(f"{path} line {number} is not a known name = value: {line}")
        if name in values:
            raise ModelError(f"{path} gives {name} twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ModelError(f"{path} line {number} is garbled: {line}") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"{path} line {number} is not finite: {line}")
    missing = [key for key in PARAMETER_KEYS if key not in values]
    if missing:
        raise ModelError(f"{path} has no {', '.join(missing)}")
    return values


def read_table(path):
    """period_table.csv as a 16 x 64 array in seconds, NaN for an absent band.

    Codes left out are linear between the nearest given codes of their band,
    or extended from the two end codes beyond them, as the model's DCO does."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"period table {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].replace(" ", "") != "c,f,period_ps":
        raise ModelError(f"{path} has no header c,f,period_ps")
    given = {}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split(",")
        try:
            coarse, fine, period = int(words[0]), int(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise ModelError(f"{path} line {number} is garbled: {line}") from None
        if len(words) != 3 or not (0 <= coarse <= 15 and 0 <= fine <= 63 and period > 0):
            raise ModelError(f"{path} line {number} is out of range: {line}")
        if (coarse, fine) in given:
            raise ModelError(f"{path} gives code {coarse},{fine} twice")
        given[(coarse, fine)] = period * PS
    table = np.full((16, 64), np.nan)
    for coarse in range(16):
        codes = sorted(fine for c, fine in given if c == coarse)
        if not codes:
            continue
        if len(codes) < 2:
            raise ModelError(f"{path}: band {coarse} has one code, 2 needed")
        periods = [given[(coarse, fine)] for fine in codes]
        for fine in range(64):
            above = min(max(np.searchsorted(codes, fine), 1), len(codes) - 1)
            low, high = codes[above - 1], codes[above]
            table[coarse, fine] = periods[above - 1] + (fine - low) * (
                periods[above] - periods[above - 1]) / (high - low)
    if np.all(np.isnan(table)):
        raise ModelError(f"{path} has no rows")
    return table


def period(table, params, coarse, integral):
    """Mean DCO period at an integral code, with the dither cell's own step."""
    fine, fraction = divmod(integral, 16)
    step = table[coarse, min(fine, 62) + 1] - table[coarse, min(fine, 62)]
    return table[coarse, fine] + fraction / 16 * params["dither_lsb"] * step


def code_for(table, params, target, fine_range=(4, 59)):
    """(coarse, integral) whose period is nearest target, fine nearest mid-band."""
    best = None
    for coarse in range(16):
        if np.isnan(table[coarse, 0]):
            continue
        periods = [period(table, params, coarse, integral) for integral in range(1024)]
        integral = int(np.argmin(np.abs(np.array(periods) - target)))
        if not fine_range[0] <= integral // 16 <= fine_range[1]:
            continue
        if abs(periods[integral] - target) > 0.5 * (table[coarse, 33] - table[coarse, 32]):
            continue
        score = abs(integral / 16 - 32)
        if best is None or score < best[0]:
            best = (score, coarse, integral)
    if best is None:
        raise ModelError(f"no band holds a period of {target / PS:.2f} ps within fine "
                         f"{fine_range[0]} to {fine_range[1]}")
    return best[1], best[2]


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
class Record:
    """One reference cycle of a run: the bench's line at its fall."""

    FIELDS = ("cycle", "fall", "rise", "error", "offset", "lock", "run", "pd", "coarse",
              "fine", "frac", "p", "status")

    def __init__(self, line):
        words = line.split()
        if len(words) < len(self.FIELDS):
            raise ModelError(f"garbled record line: {line}")
        try:
            self.cycle = int(words[0])
            self.fall = float(words[1]) * FS
            self.rise = float(words[2]) * FS
            self.error = None if words[3] == "-" else float(words[3]) * FS
            self.offset = float(words[4]) * FS
            self.lock = words[5] == "1"
            self.run = words[6] == "1"
            self.pd = words[7] == "1"
            self.coarse, self.fine, self.frac, self.p = (int(word) for word in words[8:12])
            self.status = int(words[12], 16)
        except ValueError:
            raise ModelError(f"garbled record line: {line}") from None
        self.marks = words[13:]

    @property
    def gear(self):
        return self.status & GEAR_MASK


def marked(records, mark):
    """Index of the first record that carries mark."""
    for index, record in enumerate(records):
        if mark in record.marks:
            return index
    raise ModelError(f"no record carries the mark {mark}")


class Model:
    """The model compiled once with one table and one parameter file.

    Assertion failures of every run are kept in failures as (run, line)."""

    def __init__(self, table, params, folder, seed=1):
        self.failures = []
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vvp = self.folder / "model.vvp"
        rtl = sorted((ROOT / "rtl").glob("fretick_*.sv"))
        if not rtl:
            raise ModelError("no RTL in rtl/")
        command = ["iverilog", "-g2012", "-o", str(self.vvp), "-s", "model_bench",
                   f'-Pmodel_bench.TABLE="{pathlib.Path(table).resolve()}"',
                   f'-Pmodel_bench.PARAMS="{pathlib.Path(params).resolve()}"',
                   f"-Pmodel_bench.SEED={int(seed)}"]
        try:
            proc = subprocess.run(command + [str(path) for path in BLOCKS + rtl],
                                  capture_output=True, text=True)
        except OSError as exc:
            raise ModelError(f"iverilog cannot run: {exc}") from None
        if proc.returncode != 0:
            raise ModelError("iverilog failed:\n" + proc.stdout + proc.stderr)

    def run(self, name, commands, ref_period):
        """Run the commands; return (records, osc rise times) or raise.

        A run that stops raises. Assertion failures are kept, and the run's
        records are still returned."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "commands.txt").write_text("\n".join(commands + ["end"]) + "\n")
        for path in (folder / "record.txt", folder / "edges.txt"):
            path.unlink(missing_ok=True)
        command = ["vvp", "-n", str(self.vvp), f"+period={ref_period / FS:.0f}",
                   f"+commands={folder / 'commands.txt'}", f"+record={folder / 'record.txt'}",
                   f"+edges={folder / 'edges.txt'}"]
        try:
            proc = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        except OSError as exc:
            raise RunStopped(f"vvp cannot run: {exc}") from None
        output = proc.stdout + proc.stderr
        (folder / "output.txt").write_text(output)
        failures = [line for line in output.splitlines()
                    if line.startswith(("ERROR", "FATAL"))]
        if proc.returncode != 0 or "model_bench: done" not in output:
            raise RunStopped(f"{name}: the model run stopped:\n" + output[-2000:])
        self.failures += [(name, line) for line in failures]
        records = [Record(line) for line in (folder / "record.txt").read_text().splitlines()
                   if line.strip()]
        if not records:
            raise RunStopped(f"{name}: empty record")
        edges = [float(line) * FS for line in (folder / "edges.txt").read_text().split()]
        return records, np.array(edges)


def lock_after(records, start, name):
    """Index of the lock cycle after records[start], with CONFIRM cycles to spare."""
    errors = [record.error for record in records[start + 1:]]
    try:
        index = start + 1 + figures.lock_index(errors)
    except (LockError, ValueError) as exc:
        raise NoLock(f"{name}: no lock ({exc})") from None
    if len(records) - index < CONFIRM:
        raise NoLock(f"{name}: lock at the run's end, {len(records) - index} cycles kept")
    return index


def unlocked(name, exc):
    """Case name for a run that ended unlocked, whose figure is its length."""
    return f"{name}, no lock by the run's end, so its figure is the run's length ({exc})"


def preset_commands(divider, coarse, integral, phase_ps=0.0):
    return [f"write {DIVIDER:02x} {divider:04x}",
            f"write {CODES:02x} {(coarse << 10) | integral:04x}",
            f"align {phase_ps}",
            f"write {CONTROL:02x} {RUN | CLOSE:04x} close"]


def wait_gear(gear):
    return f"wait_status {GEAR_MASK:04x} {GEARS[gear]:04x} {LOCK_CYCLES}"


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def between_mid_codes(table, divider):
    """Reference period that puts N times it between two bands' mid-codes."""
    target = T_REF / divider
    middles = [table[coarse, 32] for coarse in range(16) if not np.isnan(table[coarse, 32])]
    pairs = [(a + b) / 2 for a, b in zip(middles, middles[1:])]
    if not pairs:
        raise ModelError("the table has no two adjacent bands")
    return divider * min(pairs, key=lambda middle: abs(middle - target))


def cold_start(model, table, divider, placement):
    """Microseconds from the start write to lock, and its case name."""
    ref_period = T_REF if placement == "nominal" else between_mid_codes(table, divider)
    name = f"cold_n{divider}_{placement}"
    commands = [f"write {DIVIDER:02x} {divider:04x}",
                f"write {CONTROL:02x} {RUN | START:04x} start",
                f"wait {COLD_CYCLES}"]
    records, _ = model.run(name, commands, ref_period)
    start = marked(records, "start")
    try:
        index = lock_after(records, start, name)
    except NoLock as exc:
        if all(record.status >> 12 == 0 for record in records[start:]):
            raise ModelError(f"{exc}; the logic never left its idle state (STATUS bits 15:12 "
                             "stayed 0), so the RTL has no band search yet") from None
        return (records[-1].rise - records[start].fall) * 1e6, unlocked(name, exc)
    return (records[index].rise - records[start].fall) * 1e6, name


def relock(model, table, params, divider, position, drift):
    """Reference cycles from the wake request to lock, its case name, and
    whether the logic entered its relock gear.

    The loop starts cold, so that the logic searches and learns its restart
    trim. For a fine end, the reference then moves so that the lock code lies
    at that fine code of the band that holds the nominal target, the codes are
    preset there and the loop locks again, with the learned trim kept. The
    DCO drifts by drift fine steps in standby."""
    name = f"relock_n{divider}_{position}_drift{drift:+.1f}"
    ref_period = T_REF
    commands = [f"write {DIVIDER:02x} {divider:04x}",
                f"write {CONTROL:02x} {RUN | START:04x} start",
                f"wait_lock {COLD_CYCLES}", f"wait {CONFIRM}"]
    if position != "search":
        coarse, _ = code_for(table, params, T_REF / divider)
        integral = 16 * int(position.removeprefix("fine")) + 8
        ref_period = divider * period(table, params, coarse, integral)
        # the reference's own jump is no fault of the lock flag
        commands += ["check_lock 0", f"period {ref_period / FS:.0f}",
                     f"write {CODES:02x} {(coarse << 10) | integral:04x}",
                     "wait 2", "check_lock 1", f"wait_lock {LOCK_CYCLES}", f"wait {CONFIRM}"]
    commands += [f"write {CONTROL:02x} {RUN | CLOSE | STANDBY:04x} standby",
                 f"drift {drift}",
                 f"wait {STANDBY_CYCLES}",
                 f"write {CONTROL:02x} {RUN | CLOSE:04x} wake",
                 f"wait {RELOCK_CYCLES}"]
    records, _ = model.run(name, commands, T_REF)
    standby = marked(records, "standby")
    if not records[standby - 1].lock:
        raise ModelError(f"{name}: no lock flag before standby")
    wake = marked(records, "wake")
    relock_gear = any(record.gear == GEARS["relock"] for record in records[wake:])
    try:
        index = lock_after(records, wake, name)
    except NoLock as exc:
        return ((records[-1].rise - records[wake].fall) / ref_period, unlocked(name, exc),
                relock_gear)
    return (records[index].rise - records[wake].fall) / ref_period, name, relock_gear


def narrow_lock(model, table, params, name, extra, ref_period=T_REF):
    """Run from the nominal code to the narrow gear, then the extra commands."""
    coarse, integral = code_for(table, params, ref_period / NOMINAL_N)
    commands = preset_commands(NOMINAL_N, coarse, integral) + [
        wait_gear("narrow"), f"wait {CONFIRM}"] + extra
    return model.run(name, commands, ref_period)


def bandwidth(model, table, params):
    """-3 dB frequency of the jitter transfer in MHz, with the sweep's gains."""
    frequencies = [step / (TONE_CYCLES * T_REF) for step in TONE_STEPS]
    # The tones move the reference itself, so the lock assertion is off and the
    # largest 4-cycle mean under them is printed instead.
    extra = ["check_lock 0"]
    for index, frequency in enumerate(frequencies):
        extra += [f"modulate {TONE_PS} {frequency:.6f}", f"wait {TONE_SETTLE}",
                  f"mark tone{index}", f"wait {TONE_CYCLES}"]
    extra.append("modulate 0 0")
    records, _ = narrow_lock(model, table, params, "bandwidth", extra)
    gains = []
    largest = 0.0
    for index, frequency in enumerate(frequencies):
        first = marked(records, f"tone{index}")
        window = records[first:first + TONE_CYCLES]
        if any(record.gear != GEARS["narrow"] or record.error is None for record in window):
            raise ModelError(f"bandwidth: the loop left the narrow gear or lost a divided "
                             f"edge during the {frequency / 1e6:.3f} MHz tone")
        times = np.array([record.rise for record in window])
        reference = np.array([record.offset for record in window])
        output = reference + np.array([record.error for record in window])
        gains.append(abs(figures.transfer(times, reference, output, frequency)))
        errors = [record.error for record in window]
        largest = max(largest, max(abs(sum(errors[i - 3:i + 1])) / 4 for i in
                                   range(3, len(errors))))
    try:
        corner = figures.corner_frequency(frequencies, gains)
    except ValueError as exc:
        raise ModelError(f"bandwidth: {exc}") from None
    return corner / 1e6, list(zip(frequencies, gains)), largest / PS


def ref_spur(model, table, params):
    """Reference spur in dBc from SPUR_CYCLES locked cycles of osc edges."""
    records, edges = narrow_lock(model, table, params, "spur",
                                 ["edges 1", f"wait {SPUR_CYCLES}", "edges 0"])
    first = marked(records, "edges_on") + 1
    window = records[first:first + SPUR_CYCLES]
    if len(window) < SPUR_CYCLES:
        raise ModelError("spur: the run ended early")
    errors = [record.error for record in window]
    try:
        locked = all(record.lock for record in window) and figures.lock_index(errors) == 3
    except LockError:
        locked = False
    if not locked:
        raise ModelError("spur: the loop was not locked over the whole span")
    begin = window[0].rise
    inside = edges[(edges >= begin) & (edges < begin + SPUR_CYCLES * T_REF)]
    return figures.spur_dbc(inside, 1 / T_REF)


def step_response(model, table, params, coarse, integral, divider=NOMINAL_N, step_ps=100.0,
                  gear="narrow", before=8, after=56, start_phase_ps=0.0, name="step"):
    """4-cycle mean phase error by cycle around a reference phase step.

    The loop starts at the given codes with the first comparison at
    start_phase_ps, closes in the logic's own gear schedule, and takes the
    step (the reference delayed by step_ps) before cycles after it reached
    gear. Returns [(cycle, mean_ps)], cycle 1 being the first reference rise
    that carries the step and each mean that of the cycle and the three
    before it."""
    if gear not in GEARS:
        raise ModelError(f"unknown gear {gear}")
    reach = [] if gear == "acquisition" else [wait_gear(gear)]
    commands = preset_commands(divider, coarse, integral, start_phase_ps) + reach + [
        f"wait {before}", "check_lock 0", f"step {step_ps}", f"wait {after}"]
    records, _ = model.run(name, commands, T_REF)
    first = next((index for index, record in enumerate(records)
                  if abs(record.offset - records[index - 1].offset - step_ps * PS) < 1e-15
                  and index > 0), None)
    if first is None:
        raise ModelError(f"{name}: no reference rise carries the step")
    if records[first - 1].gear != GEARS[gear]:
        raise ModelError(f"{name}: the loop was in gear {records[first - 1].gear}, "
                         f"not {gear}, at the step")
    # before cycles ahead of the step, where their four cycles were compared
    response = []
    for index in range(max(first - before, 3), len(records)):
        cycle = index - first + 1
        window = [record.error for record in records[index - 3:index + 1]]
        if None in window and cycle >= 1:
            raise ModelError(f"{name}: cycle {cycle} after the step has no divided edge")
        if None not in window:
            response.append((cycle, sum(window) / 4 / PS))
    return response


def preset_step(model, coarse, integral, gear_writes, step_cycle, step_ps, cycles,
                divider=NOMINAL_N, start_phase_ps=0.0, name="preset_step"):
    """Phase errors of a loop closed at preset codes and gears, with a step.

    gear_writes are (address, value) register writes made before the codes,
    as a transistor run presets them. The first comparison sees
    start_phase_ps, and compared rise step_cycle (0 the first) and every later
    one come step_ps late. Returns a dict: errors, the phase error of each of
    the cycles compared rises in seconds, and gears, the gear at each."""
    if not (isinstance(step_cycle, int) and 1 <= step_cycle < cycles):
        raise ModelError(f"{name}: step cycle {step_cycle} outside 1 to {cycles - 1}")
    writes = [f"write {address:02x} {value:04x}" for address, value in gear_writes]
    setup = preset_commands(divider, coarse, integral, start_phase_ps)
    # The close write returns at the restart's rise. The step taken at the
    # rise after the step_cycle-th fall acts from compared rise step_cycle.
    commands = setup[:1] + writes + setup[1:] + [
        "check_lock 0", f"wait {step_cycle}", f"step {step_ps}",
        f"wait {cycles - step_cycle + 2}"]
    records, _ = model.run(name, commands, T_REF)
    close = marked(records, "close")
    first = next((index for index in range(close, len(records))
                  if records[index].error is not None), None)
    if first is None or len(records) < first + cycles:
        raise ModelError(f"{name}: fewer than {cycles} compared rises after the close")
    window = records[first:first + cycles]
    if any(record.error is None or record.pd or not record.run for record in window):
        raise ModelError(f"{name}: a compared cycle lost its divided edge or stopped the ring")
    if abs(window[0].error - start_phase_ps * PS) > 1 * PS:
        raise ModelError(f"{name}: first phase error {window[0].error / PS:.2f} ps, "
                         f"not {start_phase_ps:.2f} ps")
    moved = [index for index in range(1, cycles)
             if abs(window[index].offset - window[index - 1].offset) > 1e-15]
    if moved != [step_cycle] or abs(window[step_cycle].offset - window[step_cycle - 1].offset
                                    - step_ps * PS) > 1e-15:
        raise ModelError(f"{name}: the reference moved at compared rises {moved}, "
                         f"not at {step_cycle} alone")
    return {"errors": np.array([record.error for record in window]),
            "gears": [record.gear for record in window]}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def run_cases(model, table, params, chosen):
    """Print each figure; return the cases whose model run stopped.

    A case that ran to its end is measured, locked or not: one that never
    locked gives the run's length, which no row allows. Assertion failures are
    counted over every case and printed as a figure of their own. A row is
    printed only when every case behind it was measured; a case that could
    not be measured leaves its row unprinted, and a stopped run fails the
    runner."""
    stopped = []

    def attempt(label, work):
        known = len(model.failures)
        try:
            result = work()
        except RunStopped as exc:
            print(f"model: {label} stopped: {exc}")
            stopped.append(label)
            return None, False
        except ModelError as exc:
            print(f"model: {label} could not be measured: {exc}")
            return None, False
        new = model.failures[known:]
        if new:
            print(f"model: {label}: {len(new)} assertion failures, the first: {new[0][1]}")
        return result, True

    def row(name, results, count):
        if len(results) < count:
            print(f"model: {name} not printed, {count - len(results)} of {count} cases "
                  "not measured")
            return None
        return figures.worst(results, key=lambda result: result[0])

    if "cold_start" in chosen:
        results = []
        for divider in DIVIDERS:
            for placement in ("nominal", "between"):
                result, ok = attempt(f"cold start N = {divider}, {placement} target",
                                     lambda: cold_start(model, table, divider, placement))
                if ok:
                    print(f"model: cold start {result[1]}: {result[0]:.3f} us")
                    results.append(result)
        worst = row("cold_start_us", results, 2 * len(DIVIDERS))
        if worst:
            print(f"model: cold start to lock, worst of N = 16, 20, 24 at the nominal and "
                  f"between-band targets, {worst[1]}")
            print(f"cold_start_us = {worst[0]:.3f}")

    if "relock" in chosen:
        results = []
        for divider in DIVIDERS:
            for position in POSITIONS:
                for drift in DRIFTS:
                    result, ok = attempt(
                        f"relock N = {divider}, {position} code, drift {drift:+.1f}",
                        lambda: relock(model, table, params, divider, position, drift))
                    if ok:
                        note = "" if result[2] else ", the logic never entered a relock gear"
                        print(f"model: relock {result[1]}: {result[0]:.2f} cycles{note}")
                        results.append(result)
        worst = row("relock_cycles", results, len(DIVIDERS) * len(POSITIONS) * len(DRIFTS))
        if worst:
            print(f"model: relock counted from the wake request, worst case {worst[1]}")
            print(f"relock_cycles = {worst[0]:.2f}")

    if "bandwidth" in chosen:
        result, ok = attempt("bandwidth", lambda: bandwidth(model, table, params))
        if ok:
            for frequency, gain in result[1]:
                print(f"model: jitter transfer at {frequency / 1e6:.3f} MHz: "
                      f"{20 * math.log10(gain):+.2f} dB")
            print(f"model: largest 4-cycle mean under the tones {result[2]:.1f} ps")
            print(f"model: -3 dB of the jitter transfer, narrow gear, N = {NOMINAL_N}, "
                  f"{TONE_PS:g} ps tones")
            print(f"bandwidth_mhz = {result[0]:.3f}")

    if "spur" in chosen:
        value, ok = attempt("reference spur", lambda: ref_spur(model, table, params))
        if ok:
            print(f"model: reference spur over {SPUR_CYCLES} locked cycles, narrow gear, "
                  f"N = {NOMINAL_N}")
            print(f"ref_spur_dbc = {value:.2f}")

    print(f"model: assertion failures over every case run, {len(model.failures)}")
    print(f"model_assertion_failures = {len(model.failures)}")
    return stopped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", required=True, help="period_table.csv of the corner")
    parser.add_argument("--params", required=True, help="model_params.txt of the corner")
    parser.add_argument("--out", required=True, help="folder for the model's runs")
    parser.add_argument("--seed", type=int, default=1, help="detector noise seed (1)")
    parser.add_argument("--cases", default="cold_start,relock,bandwidth,spur",
                        help="comma-separated cases to run")
    parser.add_argument("--step", nargs=2, type=int, metavar=("COARSE", "INTEGRAL"),
                        help="print the phase-step response from these codes instead")
    parser.add_argument("--step-ps", type=float, default=100.0, help="reference step (100)")
    parser.add_argument("--gear", default="narrow", help="gear at the step (narrow)")
    parser.add_argument("--before", type=int, default=8,
                        help="cycles in that gear before the step (8)")
    parser.add_argument("--after", type=int, default=56, help="cycles after the step (56)")
    args = parser.parse_args(argv)

    chosen = set(args.cases.split(","))
    unknown = chosen - {"cold_start", "relock", "bandwidth", "spur"}
    if unknown:
        parser.error(f"unknown cases: {', '.join(sorted(unknown))}")
    table = read_table(args.table)
    params = read_params(args.params)
    model = Model(args.table, args.params, args.out, args.seed)
    print(f"model: real-number model, table {args.table}, parameters {args.params}, "
          f"seed {args.seed}")

    if args.step:
        response = step_response(model, table, params, *args.step, step_ps=args.step_ps,
                                 gear=args.gear, before=args.before, after=args.after)
        print("model: cycle after the step, 4-cycle mean phase error (ps)")
        for cycle, mean in response:
            print(f"model: step {cycle} {mean:.2f}")
        return 0

    stopped = run_cases(model, table, params, chosen)
    if stopped:
        print(f"model: {len(stopped)} model runs stopped: {'; '.join(stopped)}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as exc:
        print(f"model failed: {exc}")
        sys.exit(1)
