# ----------------------------------------------------------------------------
# power_split.py    supply current of the loop by block
# ----------------------------------------------------------------------------
"""Power split at one corner: the loop bench's transistor deck with one supply
source a block, run from the loop bench's lock codes for a few reference
cycles at its step, and the replica's bias lines read from their devices.
Writes doc/power.md and prints the figures."""

import datetime
import os
import pathlib
import re
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import loop                                    # noqa: E402
from benches import spice                                   # noqa: E402
from measure import power                                   # noqa: E402

# ---- run settings -----------------------------------------------------------
CYCLES     = 4              # whole reference cycles averaged, after the restart windows
WORKERS    = int(os.environ.get("POWER_WORKERS", "2"))
PAGE       = spice.ROOT / "doc" / "power.md"
LOOP_LOG   = spice.ROOT / "build/signoff/fretick.sim.loop/spec/loop/typ/command.log"
CHECK_TOL  = 0.05           # the two sides of a replica line, relative

# ---- blocks -----------------------------------------------------------------
# Subcircuit and the plan's budget at 800 MHz, typ, in mW (Fretick
# architecture, section 5). The dco row holds ring and bias.
BLOCKS = [
    ("ref_rx",          0.3),
    ("bbpd",            0.3),
    ("dco",             4.0),
    ("restart_replica", 0.5),
    ("dither_gate",     1.5),
    ("divider",         2.0),
    ("clk_buf",         1.5),
]
PLAN_TOTAL = 10.0           # the plan's stated total, mW
LIMIT      = 14.0           # the specification's analog power at 800 MHz, mW

# Replica lines: devices of the DCO's bias that feed rbn and rbp alone
# (blocks/dco_bias.sp). Sources come from vdd, sinks go to vss.
LINES = {
    "rbn": {"source": ["XO1r"], "sink": ["XDnr"]},
    "rbp": {"source": ["XDpr"], "sink": ["XO2r"]},
}
KIND = {"XO1r": "p", "XDpr": "p", "XDnr": "n", "XO2r": "n"}


def source(cell):
    return f"vs_{cell}"


def device_vector(device):
    """Static drain current of one bias device, in the nMOS sense."""
    return f"@n.xdco.xbias.{device.lower()}.nsg13_lv_{KIND[device]}mos[ide]"


# ---- deck -------------------------------------------------------------------
def split_deck(deck=loop.DECK):
    """The loop deck with a supply source a block and every current probed.

    Each replacement must match exactly once, so that a changed loop deck
    fails here and is never split wrongly."""
    def replace(text, old, new):
        if text.count(old) != 1:
            raise ValueError(f"loop deck: {old!r} found {text.count(old)} times, not once")
        return text.replace(old, new)

    supplies = "\n".join(f"{source(cell).capitalize():<18} vdd_{cell:<16} 0        {{vdd}}"
                         for cell, _ in BLOCKS)
    deck = replace(deck, "Vana      vdda     0        {vdd}", supplies)
    for cell, _ in BLOCKS:
        deck = replace(deck, f"vdda 0 {cell}\n", f"vdd_{cell} 0 {cell}\n")
    if "vdda" in deck:
        raise ValueError("loop deck: a block still on vdda")

    probes = " ".join([f"i({source(cell)})" for cell, _ in BLOCKS] + ["i(vdig)"]
                      + [device_vector(d) for d in KIND])
    before = deck.count("i(vana)")
    if before != 2:
        raise ValueError(f"loop deck: i(vana) found {before} times, not in save and wrdata")
    return deck.replace("i(vana)", probes)


# ---- arithmetic -------------------------------------------------------------
def cycle_span(rises, first, count, period):
    """Start and end of count whole reference cycles from rise first.

    Every cycle of the span must last one period within 5 %, so that the
    mean is over whole cycles of a running reference."""
    rises = np.asarray(rises, dtype=float)
    if first < 0 or count < 1 or first + count >= rises.size:
        raise ValueError(f"{rises.size} rises hold no {count} cycles from rise {first}")
    spacing = np.diff(rises[first:first + count + 1])
    if np.any(np.abs(spacing - period) > 0.05 * period):
        raise ValueError(f"cycles of {spacing * 1e9} ns in the span, not {period * 1e9} ns")
    return float(rises[first]), float(rises[first + count])


def block_currents(data, span):
    """Mean current delivered by each block's source and the logic buffers', A."""
    t0, t1 = span
    names = [cell for cell, _ in BLOCKS] + ["logic_buffers"]
    vectors = [f"i({source(cell)})" for cell, _ in BLOCKS] + ["i(vdig)"]
    missing = [v for v in vectors if v not in data]
    if missing:
        raise ValueError(f"no vector {missing[0]} in the run")
    return {name: -power.mean_current(data["time"], data[vector], t0, t1)
            for name, vector in zip(names, vectors)}


def line_currents(data, span):
    """Mean current of each replica line from vdd, A, read at its sources and
    checked against its sinks."""
    t0, t1 = span
    found = {}
    for line, sides in LINES.items():
        means = {}
        for side, devices in sides.items():
            total = 0.0
            for device in devices:
                vector = device_vector(device)
                if vector not in data:
                    raise ValueError(f"no vector {vector} in the run")
                total += power.mean_current(data["time"], data[vector], t0, t1)
            means[side] = total
        # PSP gives a pMOS's currents in the nMOS sense, so a p source that
        # feeds the line reads positive, as does an n sink that drains it
        fed, drained = means["source"], means["sink"]
        if fed <= 0 or abs(fed - drained) > CHECK_TOL * fed:
            raise ValueError(f"line {line}: {fed * 1e6:.2f} uA in, {drained * 1e6:.2f} uA out")
        found[line] = fed
    return found


def budget_rows(currents, lines, vdd):
    """Rows of the table: (name, current A, power W, plan mW).

    The replica lines' current comes from the dco's source, so it is moved
    from the dco's row to the replica's."""
    share = sum(lines.values())
    if share > currents["dco"]:
        raise ValueError("replica lines exceed the dco's whole current")
    rows = []
    for cell, plan in BLOCKS:
        current = currents[cell]
        if cell == "dco":
            current -= share
        elif cell == "restart_replica":
            current += share
        rows.append((cell, current, current * vdd, plan))
    return rows


def totals(rows):
    """Sum of current, of power and of the plan over the rows."""
    return (sum(r[1] for r in rows), sum(r[2] for r in rows), sum(r[3] for r in rows))


def loop_row(path):
    """power_mw and wall time from a loop bench log, or None without one."""
    path = pathlib.Path(path)
    if not path.is_file():
        return None
    text = path.read_text()
    found = spice.values(text)
    wall = re.search(r"^# loop bench wall time (\d+) s$", text, re.MULTILINE)
    if "power_mw" not in found or not wall:
        raise ValueError(f"{path}: no power_mw or wall time, the loop bench did not end")
    end = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    start = end - datetime.timedelta(seconds=int(wall.group(1)))
    return {"power_mw": found["power_mw"], "start": start, "path": path}


# ---- page -------------------------------------------------------------------
PAGE_HEAD = """\
<!-- ---------------------------------------------------------------------------
power.md    analog power of the loop by block
---------------------------------------------------------------------------- -->
# Power by block

This page is generated by benches/power_split.py (`make power`) and is rewritten by each run. Its
figures come from the schematics, the hand-written netlists with estimated wire loads, and none
from a model or an extracted layout.

## 1. Run

The run is the loop bench's transistor deck with a supply source for each block in place of the
one analog source, and the kit buffers of the logic's outputs on their own source as in the loop
bench. The codes are the loop bench's, from its band search and local table at this corner, and
the logic starts in lock with the narrow gear preset, as in the loop bench's transistor run. The
loop is therefore closed, and the codes move only by the narrow gear's corrections.
"""


def paragraph(text):
    return textwrap.fill(text, width=100) + "\n"


def page(run, rows, currents, lines, loop_log):
    vdd = run["vdd"]
    current, total, plan = totals(rows)
    share = sum(lines.values())
    text = [PAGE_HEAD]
    text.append(paragraph(
        f"The run was started on {run['start']} UTC by `{run['command']}` at the "
        f"{run['corner']} corner ({vdd:g} V, {run['temp']:g} C) and took {run['wall']:.0f} s. "
        f"It held coarse {run['coarse']} and integral code {run['icode']} (fine "
        f"{run['icode'] // 16}) at {loop.STEPS} steps a DCO period. Every mean below is over "
        f"the {CYCLES} whole reference cycles between compared ref_late rises "
        f"{loop.RESTART_WINDOWS} and {loop.RESTART_WINDOWS + CYCLES}, after the ring's restart "
        "windows, by trapezoids."))

    text.append("## 2. Supply current by block\n")
    text.append(paragraph(
        "The table gives each block's mean supply current and power beside the plan's budget at "
        "800 MHz and typ (Fretick architecture, section 5). The replica's bias lines are fed "
        "from the DCO's source, so their current is moved from the dco row to the "
        "restart_replica row (section 3)."))
    text.append("| Block | Current (mA) | Power (mW) | Plan (mW) |")
    text.append("|---|---|---|---|")
    for name, amps, watts, budget in rows:
        label = {"dco": "dco, ring and bias, less the replica lines",
                 "restart_replica": "restart_replica, with its bias lines"}.get(name, name)
        text.append(f"| {label} | {amps * 1e3:.3f} | {watts * 1e3:.3f} | {budget:g} |")
    text.append(f"| analog total | {current * 1e3:.3f} | {total * 1e3:.3f} | "
                f"{plan:g} (stated {PLAN_TOTAL:g}) |")
    buffers = currents["logic_buffers"]
    text.append(f"| kit buffers of the logic's outputs, outside the analog power | "
                f"{buffers * 1e3:.3f} | {buffers * vdd * 1e3:.3f} | |")
    text.append("")
    text.append(paragraph(
        f"At their own sources the dco drew {currents['dco'] * 1e3:.3f} mA and the "
        f"restart_replica {currents['restart_replica'] * 1e3:.3f} mA."))

    text.append("## 3. Restart replica's share of the bias\n")
    text.append(paragraph(
        "The replica takes rbn and rbp from the DCO's bias through output devices of its own, "
        "which draw only for the replica. Their static drain currents were saved in the run "
        "(the PSP operating-point value ide of each device, in the nMOS sense) and averaged "
        "over the span. A line's current is read at its devices from vdd and must agree within "
        f"{CHECK_TOL * 100:g} % with that of its devices to vss. The table gives both lines."))
    text.append("| Line | Devices from vdd | Devices to vss | Current (µA) | Power (mW) |")
    text.append("|---|---|---|---|---|")
    for line, sides in LINES.items():
        text.append(f"| {line} | {', '.join(sides['source'])} | {', '.join(sides['sink'])} | "
                    f"{lines[line] * 1e6:.1f} | {lines[line] * vdd * 1e3:.3f} |")
    text.append(f"| both | | | {share * 1e6:.1f} | {share * vdd * 1e3:.3f} |")
    text.append("")

    text.append("## 4. Total against the loop bench\n")
    sentence = (f"The analog total is {total * 1e3:.3f} mW against the specification's "
                f"{LIMIT:g} mW and the plan's {PLAN_TOTAL:g} mW. ")
    if loop_log is None:
        sentence += ("No loop bench log at typ was found beside this run, so the total is not "
                     "compared with the loop bench's power row here.")
    else:
        difference = 100 * (total * 1e3 / loop_log["power_mw"] - 1)
        sentence += (
            f"The loop bench's power row read {loop_log['power_mw']:.3f} mW over the last 16 "
            "cycles of its transistor run, from one source for the same blocks (`signoff sim "
            f"signoff/fretick.toml loop --corner typ`, started about "
            f"{loop_log['start']:%Y-%m-%d %H:%M} UTC, its log's time less its wall time, "
            f"schematic), so the total here is {difference:+.1f} % from it.")
    text.append(paragraph(sentence))
    return "\n".join(text)


# ---- main -------------------------------------------------------------------
def main():
    started = datetime.datetime.now(datetime.timezone.utc)
    wall = time.time()
    corner = spice.corner()
    folder = spice.run_dir()
    vdd = corner["vdd"]
    deck = split_deck()

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        band = loop.lock_band(corner, folder / "codes", pool)
    codes = loop.lock_code(corner, folder / "codes", band)
    vvp = loop.compile_logic(folder, codes["coarse"], codes["icode"])
    start = loop.locked_start(corner, folder / "start", vvp)

    compared = loop.RESTART_WINDOWS + CYCLES + 1
    rises = loop.locked_rises(start, compared)
    data, _, _ = loop.transistor_run(corner, folder, vvp, rises, rises[-1] + 2e-9, "split",
                                     deck=deck)
    found = loop.locked_edges(data, vdd, start, compared)
    span = cycle_span(found["matched"], loop.RESTART_WINDOWS, CYCLES, loop.T_REF)

    currents = block_currents(data, span)
    lines = line_currents(data, span)
    rows = budget_rows(currents, lines, vdd)
    total = totals(rows)[1]

    print(f"# power split: loop deck, a source a block, coarse {codes['coarse']}, integral "
          f"code {codes['icode']}, {CYCLES} reference cycles, schematic")
    for name, _, watts, _ in rows:
        print(f"power_{name}_mw = {watts * 1e3:.3f}")
    for line, amps in lines.items():
        print(f"replica_{line}_ua = {amps * 1e6:.1f}")
    print(f"power_dco_source_mw = {currents['dco'] * vdd * 1e3:.3f}")
    print(f"power_replica_source_mw = {currents['restart_replica'] * vdd * 1e3:.3f}")
    print(f"power_logic_buffers_mw = {currents['logic_buffers'] * vdd * 1e3:.3f}")
    print(f"power_analog_total_mw = {total * 1e3:.3f}")
    print(f"power_split_wall_s = {time.time() - wall:.0f}", flush=True)

    # The page goes last, so that a garbled loop bench log fails the run
    # after the figures are printed.
    run = {"start": f"{started:%Y-%m-%d %H:%M}", "corner": corner["name"], "vdd": vdd,
           "temp": corner["temp"], "coarse": codes["coarse"], "icode": codes["icode"],
           "command": f"signoff sim benches/power_split.toml power --corner {corner['name']}",
           "wall": time.time() - wall}
    PAGE.write_text(page(run, rows, currents, lines, loop_row(LOOP_LOG)))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as exc:
        print(f"power split failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_processor_time("power")
