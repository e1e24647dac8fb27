#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py    self-checking bench of the logic around the model
# ----------------------------------------------------------------------------
"""Run the logic's sequences around the real-number model and count failures.

The loop runs on the synthetic table and parameters of model/synthetic.py,
with a restart error of 5 ps that stands for the replica of the restart and
divider path in the detector's reference, and a bias that wakes in one
reference cycle. Each case checks what the logic must do and prints one line;
the last line is the number of failed checks."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import run_model                                  # noqa: E402
from model import synthetic                                  # noqa: E402
from model.run_model import (CLOSE, CODES, CONTROL, DIVIDER, RUN, STANDBY,  # noqa: E402
                             START, T_REF, ModelError)

# ---- registers (Fretick registers, sections 2 and 3) ------------------------
FREEZE     = 0x0010
ACQUIRE    = 0x03
LOCK       = 0x0C
STATUS     = 0x08
ERR_CFG    = 0x0008
ERR_RANGE  = 0x0010
ACTIVE     = 0x0200
STATES     = {"off": 0, "open": 1, "search": 2, "trim": 3, "closed": 4, "freeze": 5,
              "standby": 6, "error": 7}

# ---- counts of reference cycles ---------------------------------------------
COLD_LIMIT   = 800          # 20 us, the specification's cold start
RUN_CYCLES   = 1200
AFTER_CYCLES = 400
PHASES       = {"coarse": "wait 30", "fine": "wait 200",
                "trim": f"wait_status f000 {STATES['trim'] << 12:04x} {RUN_CYCLES}"}
FREEZES      = (1, 100, 10000)
LIMIT_CYCLES = 300

# ---- synthetic loop ---------------------------------------------------------
# The synthetic restart latency and divider delay, less a replica 5 ps short,
# and a bias wake of one reference cycle. The model's DCO fails a restart that
# follows the fall of pd by less, as a restart at the fall of pd does.
SYNTHETIC    = {"replica_delay_ps": 1021.0, "bias_wake_ns": 25.0}
SEARCH_CODES = (8, 56 * 16)     # first window of a search


def state(record):
    return record.status >> 12


def reads(records, address):
    """Values of the reads of one register, in order."""
    key = f"read_{address:02x}="
    return [int(mark[len(key):], 16) for record in records for mark in record.marks
            if mark.startswith(key)]


def restart_order(records, request, codes):
    """Failures of a restart after pd falls, from the request at records[request].

    pd must fall at one fall and run rise at a later one, and no decision
    taken before the restarted ring's first divided edge may act: active
    stays low up to the fall before the one that takes that edge's
    decision, and the codes hold at codes, (coarse, integral), from the
    fall after run rises to that fall."""
    if not records[request - 1].pd:
        return ["pd was low before the request, so the case tests no wake"]
    low = next((index for index in range(request, len(records))
                if not records[index].pd), None)
    rise = next((index for index in range(request, len(records))
                 if records[index].run), None)
    if low is None or rise is None:
        return ["pd never fell or run never rose after the request"]
    failures = []
    if rise <= low or any(record.pd for record in records[low:rise + 1]):
        failures.append(f"run rose at fall {rise - request} of the request, pd fell at "
                        f"fall {low - request}, not at an earlier fall")
    first = next((index for index in range(rise + 2, len(records))
                  if records[index].error is not None), None)
    if first is None:
        return failures + ["no divided edge after the restart"]
    acting = [index - request for index in range(request - 1, first - 1)
              if records[index].status & ACTIVE]
    if acting:
        failures.append(f"the loop acted at falls {[n + 1 for n in acting]} of the request, "
                        f"before the first divided edge's decision at fall {first - request}")
    moved = {(record.coarse, 16 * record.fine + record.frac)
             for record in records[rise + 1:first]}
    if moved != {codes}:
        failures.append(f"codes {sorted(moved)} before the first divided edge, not {codes}")
    return failures


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
class Bench:
    """The model compiled once; each case returns its failed checks."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.table_path, self.params_path = synthetic.write(self.folder / "files",
                                                           **SYNTHETIC)
        self.table = run_model.read_table(self.table_path)
        self.params = run_model.read_params(self.params_path)
        self.model = run_model.Model(self.table_path, self.params_path, self.folder)

    def run(self, name, commands, ref_period=T_REF):
        known = len(self.model.failures)
        records, _ = self.model.run(name, commands, ref_period)
        failures = [f"assertion: {line}" for _, line in self.model.failures[known:]]
        return records, failures

    def locked_at(self, records, start, limit=None):
        """Failures unless the loop locks after records[start], within limit cycles."""
        try:
            index = run_model.lock_after(records, start, "lock")
        except ModelError as exc:
            return [str(exc)]
        if limit is not None and index - start > limit:
            return [f"lock {index - start} cycles after the start, more than {limit}"]
        if not records[-1].lock:
            return ["lock output low at the end"]
        return []

    # ---- cold start and range ------------------------------------------------
    def cold(self, divider):
        records, failures = self.run(f"logic_cold_n{divider}", [
            f"write {DIVIDER:02x} {divider:04x}",
            f"write {CONTROL:02x} {RUN | START:04x} start", f"wait {RUN_CYCLES}"])
        start = run_model.marked(records, "start")
        failures += self.locked_at(records, start, COLD_LIMIT)
        end = records[-1]
        if state(end) != STATES["closed"] or end.status & (ERR_CFG | ERR_RANGE):
            failures.append(f"ends in state {state(end)} with STATUS {end.status:04x}")
        if end.p != divider - 16:
            failures.append(f"p is {end.p} at the end")
        return failures

    def out_of_range(self, side, beyond):
        # beyond band 15 at fine 0, or band 0 at fine 63, by a share of the period
        period = (self.table[15, 0] / (1 + beyond) if side == "fast"
                  else self.table[0, 63] * (1 + beyond))
        records, failures = self.run(f"logic_range_{side}_{beyond * 1000:.0f}", [
            f"write {CONTROL:02x} {RUN | START:04x} start", f"wait {RUN_CYCLES}"],
            20 * period)
        end = records[-1]
        if not end.status & ERR_RANGE or state(end) != STATES["error"]:
            failures.append(f"no err_range: state {state(end)}, STATUS {end.status:04x}")
        if any(record.lock for record in records):
            failures.append("lock output high")
        if not end.run:
            failures.append("ring stopped at the end")
        return failures

    # ---- mode changes in the search ------------------------------------------
    def interrupted(self, mode, phase):
        value = RUN | (STANDBY if mode == "standby" else FREEZE)
        records, failures = self.run(f"logic_{mode}_in_{phase}", [
            f"write {CONTROL:02x} {RUN | START:04x} start", PHASES[phase],
            f"write {CONTROL:02x} {value:04x} {mode}", "wait 20",
            f"write {CONTROL:02x} {RUN:04x} back", f"wait {RUN_CYCLES}"])
        first = run_model.marked(records, mode)
        back = run_model.marked(records, "back")
        if state(records[first - 1]) not in (STATES["search"], STATES["trim"]):
            failures.append(f"the {mode} write came in state {state(records[first - 1])}")
        held = records[first + 2:back]
        expected = (False, True) if mode == "standby" else (True, False)
        if any((record.run, record.pd) != expected or state(record) != STATES[mode]
               for record in held):
            failures.append(f"run, pd or state wrong during {mode}")
        # codes of the first window that runs after the return
        restart = next((index for index in range(back, len(records))
                        if state(records[index]) == STATES["search"] and records[index].run),
                       None)
        if restart is None:
            failures.append("no new search after the return")
        elif (records[restart].coarse, records[restart].fine) != (8, 56):
            failures.append(f"new search began at coarse {records[restart].coarse}, fine "
                            f"{records[restart].fine}, not at its first window")
        if mode == "standby":
            failures += restart_order(records, back, SEARCH_CODES)
        failures += self.locked_at(records, back)
        return failures

    # ---- start from standby ---------------------------------------------------
    def start_from_standby(self):
        records, failures = self.run("logic_start_from_standby", [
            f"write {CONTROL:02x} {RUN | START:04x} start", f"wait_lock {RUN_CYCLES}",
            "wait 64", f"write {CONTROL:02x} {RUN | STANDBY:04x} standby", "wait 16",
            f"write {CONTROL:02x} {RUN | START:04x} again", f"wait {RUN_CYCLES}"])
        again = run_model.marked(records, "again")
        if state(records[again - 1]) != STATES["standby"]:
            failures.append(f"the start came in state {state(records[again - 1])}")
        failures += restart_order(records, again, SEARCH_CODES)
        failures += self.locked_at(records, again, COLD_LIMIT)
        return failures

    # ---- start in freeze mode from standby ------------------------------------
    def freeze_start_from_standby(self):
        records, failures = self.run("logic_freeze_start_from_standby", [
            f"write {CONTROL:02x} {RUN | START:04x} start", f"wait_lock {RUN_CYCLES}",
            "wait 64", f"write {CONTROL:02x} {RUN | STANDBY:04x} standby",
            f"read {CODES:02x}", "wait 16",
            f"write {CONTROL:02x} {RUN | START | FREEZE:04x} freeze", "wait 20",
            f"write {CONTROL:02x} {RUN:04x} back", f"wait {RUN_CYCLES}"])
        freeze = run_model.marked(records, "freeze")
        back = run_model.marked(records, "back")
        if any(state(record) != STATES["freeze"] for record in records[freeze:back]):
            failures.append("state left freeze before the return")
        value = reads(records, CODES)[0]
        failures += restart_order(records, freeze, (value >> 10 & 0xF, value & 0x3FF))
        if not any(state(record) == STATES["search"] for record in records[back:]):
            failures.append("no search after the return")
        failures += self.locked_at(records, back, COLD_LIMIT)
        return failures

    # ---- loop closed by hand from standby -------------------------------------
    def close_from_standby(self):
        coarse, integral = run_model.code_for(self.table, self.params, T_REF / 20)
        records, failures = self.run("logic_close_from_standby", [
            f"write {CONTROL:02x} {STANDBY:04x} off", "wait 16",
            f"write {CODES:02x} {(coarse << 10) | integral:04x}",
            f"write {CONTROL:02x} {RUN | CLOSE:04x} close", f"wait {AFTER_CYCLES}"])
        close = run_model.marked(records, "close")
        failures += restart_order(records, close, (coarse, integral))
        failures += self.locked_at(records, close)
        return failures

    # ---- freeze when locked ---------------------------------------------------
    def freeze(self, cycles):
        records, failures = self.run(f"logic_freeze_{cycles}", [
            f"write {CONTROL:02x} {RUN | START:04x} start", f"wait_lock {RUN_CYCLES}",
            "wait 64", "check_lock 0",
            f"write {CONTROL:02x} {RUN | FREEZE:04x} freeze", f"wait {cycles}",
            f"write {CONTROL:02x} {RUN:04x} back", "wait 2", "check_lock 1",
            f"wait {AFTER_CYCLES}"])
        first = run_model.marked(records, "freeze")
        back = run_model.marked(records, "back")
        if not records[first - 1].lock:
            failures.append("no lock output before the freeze")
        held = records[first + 1:back]
        if any(not record.run or (record.fine, record.frac) != (held[0].fine, held[0].frac)
               for record in held):
            failures.append("ring stopped or codes moved in freeze")
        if any(state(record) in (STATES["search"], STATES["trim"])
               for record in records[first:]):
            failures.append("a search or trim after the freeze")
        failures += self.locked_at(records, back)
        return failures

    # ---- standby when locked --------------------------------------------------
    def standby(self, drift):
        records, failures = self.run(f"logic_standby_{drift:+.1f}", [
            f"write {CONTROL:02x} {RUN | START:04x} start", f"wait_lock {RUN_CYCLES}",
            "wait 64", f"write {CONTROL:02x} {RUN | STANDBY:04x} standby", f"drift {drift}",
            f"read {CODES:02x}", "wait 16", f"write {CONTROL:02x} {RUN:04x} wake",
            f"wait {AFTER_CYCLES}"])
        wake = run_model.marked(records, "wake")
        if any(state(record) in (STATES["search"], STATES["trim"]) for record in records[wake:]):
            failures.append("a search or trim after the wake")
        # held codes, with the learned offset, up to the fall that raises run
        held = {(record.coarse, record.fine, record.frac) for record in records[wake - 8:wake + 2]}
        if len(held) != 1:
            failures.append(f"codes {sorted(held)} around the wake, not the held ones")
        value = reads(records, CODES)[0]
        failures += restart_order(records, wake, (value >> 10 & 0xF, value & 0x3FF))
        # relock within the specification's 8 cycles of the wake write
        failures += self.locked_at(records, wake, 8)
        return failures

    # ---- change of N ----------------------------------------------------------
    def divider_change(self):
        records, failures = self.run("logic_divider_change", [
            f"write {CONTROL:02x} {RUN | START:04x} start", f"wait_lock {RUN_CYCLES}",
            "wait 64", "check_lock 0", f"write {DIVIDER:02x} 0018 change", "wait 2",
            "check_lock 1", f"wait {RUN_CYCLES}"])
        change = run_model.marked(records, "change")
        if any(record.lock for record in records[change + 1:change + 8]):
            failures.append("lock output still high after the change of N")
        if not any(state(record) == STATES["search"] for record in records[change:]):
            failures.append("no search after the change of N")
        if records[-1].p != 8:
            failures.append(f"p is {records[-1].p} after N = 24 was written")
        failures += self.locked_at(records, change)
        return failures

    # ---- integral at its limits -----------------------------------------------
    def limit(self, side):
        # The target lies 1 % beyond the band's end, so the phase slips slowly
        # and each slip holds the decisions on one side for about 50 windows,
        # long enough to drive I from four fine steps inside to its limit.
        coarse = 7
        integral, period = ((64, self.table[coarse, 0] / 1.01) if side == "low"
                            else (959, self.table[coarse, 63] * 1.01))
        records, failures = self.run(f"logic_limit_{side}", [
            f"write {CODES:02x} {(coarse << 10) | integral:04x}",
            f"write {CONTROL:02x} {RUN | CLOSE:04x} close", "check_lock 0"]
            + [f"read {CODES:02x}"] * LIMIT_CYCLES, 20 * period)
        values = [value & 0x3FF for value in reads(records, CODES)]
        limit, inside = (0, range(0, 257)) if side == "low" else (1023, range(767, 1024))
        if limit not in values:
            failures.append(f"integral reached {min(values)} to {max(values)}, not {limit}")
        if any(value not in inside for value in values):
            failures.append(f"integral wrapped: it read {min(values)} to {max(values)}")
        return failures

    # ---- slow overshoot ---------------------------------------------------------
    def overshoot(self):
        # acquisition kick halved, from codes two fine steps slow and 312 ps late
        coarse, integral = run_model.code_for(self.table, self.params, T_REF / 20)
        records, failures = self.run("logic_overshoot", [
            f"write {ACQUIRE:02x} 008c",
            f"write {CODES:02x} {(coarse << 10) | (integral + 32):04x}", "align 312",
            f"write {CONTROL:02x} {RUN | CLOSE:04x} close", f"wait {AFTER_CYCLES}"])
        close = run_model.marked(records, "close")
        errors = [record.error for record in records[close:]]
        means = [sum(errors[i - 3:i + 1]) / 4 for i in range(3, len(errors))
                 if None not in errors[i - 3:i + 1]]
        if not means or min(means) > -25e-12:
            failures.append("the phase did not overshoot below -25 ps, the case tests nothing")
        failures += self.locked_at(records, close)
        return failures

    # ---- refused writes ---------------------------------------------------------
    def refused(self):
        writes = [(DIVIDER, 0x000F), (DIVIDER, 0x0019), (ACQUIRE, 0x0019),
                  (CONTROL, 0x0031), (LOCK, 0xC880)]
        commands = []
        for index, (address, value) in enumerate(writes):
            commands += [f"read {address:02x}", f"write {address:02x} {value:04x} refused{index}",
                         f"read {address:02x}", f"write {STATUS:02x} {ERR_CFG:04x}", "wait 1"]
        commands += [f"write {DIVIDER:02x} 0018 accepted", "wait 2"]
        records, failures = self.run("logic_refused", commands)
        for index, (address, value) in enumerate(writes):
            taken = run_model.marked(records, f"refused{index}")
            if not records[taken].status & ERR_CFG:
                failures.append(f"no err_cfg after writing {value:04x} to {address:02x}")
        for address in sorted({address for address, _ in writes}):
            values = reads(records, address)
            if len(set(values)) != 1:
                failures.append(f"register {address:02x} read {values} around refused writes")
        accepted = run_model.marked(records, "accepted")
        if records[-1].p != 8 or records[accepted].status & ERR_CFG:
            failures.append("the valid write of N = 24 was not taken cleanly")
        return failures

    def cases(self):
        yield from ((f"cold start N = {n}", lambda n=n: self.cold(n)) for n in (16, 20, 24))
        # 10 % and 1 % beyond the band ends: a search that miscounts by one
        # divided edge in its 128-cycle window reads 0.8 % off
        yield from ((f"target {beyond:.1%} {side} of the bands",
                     lambda side=side, beyond=beyond: self.out_of_range(side, beyond))
                    for beyond in (0.10, 0.01) for side in ("fast", "slow"))
        for mode in ("standby", "freeze"):
            yield from ((f"{mode} in the {phase} phase",
                         lambda mode=mode, phase=phase: self.interrupted(mode, phase))
                        for phase in PHASES)
        yield from ((f"freeze of {cycles} cycles when locked",
                     lambda cycles=cycles: self.freeze(cycles)) for cycles in FREEZES)
        yield from ((f"standby when locked, drift {drift:+.1f} fine step",
                     lambda drift=drift: self.standby(drift)) for drift in (0.5, -0.5))
        yield "start from standby", self.start_from_standby
        yield "start in freeze mode from standby", self.freeze_start_from_standby
        yield "loop closed by hand from standby", self.close_from_standby
        yield "change of N when locked", self.divider_change
        yield from ((f"integral at its {side} limit", lambda side=side: self.limit(side))
                    for side in ("low", "high"))
        yield "slow overshoot", self.overshoot
        yield "refused register writes", self.refused


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the bench's runs")
    args = parser.parse_args(argv)
    bench = Bench(args.out)
    failures = 0
    for name, case in bench.cases():
        found = case()
        failures += len(found)
        print(f"logic: {name}: " + ("pass" if not found else "; ".join(found)))
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as exc:
        print(f"logic bench failed: {exc}")
        sys.exit(1)
