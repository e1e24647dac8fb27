# ----------------------------------------------------------------------------
# model.py    blocks measured at the corner, then the model
# ----------------------------------------------------------------------------
"""Model bench at one corner.

Measures every block with ngspice at the step of the transistor loop run,
writes the model's period table and parameters into the run folder, runs the
real-number model and passes on its figures. Every printed figure names its
source: the schematic runs of this bench or the model.

The runs, up to four at once (measure_blocks):
  survey_a,  every band at fine 56, 63 and 0, in two decks of the Gray order
  survey_b   run at once, each with its own restart, kit gates on osc
  detector   detector offset and aperture, receiver delay, beside the survey
  local      codes about the lock codes of 800, 960 and 640 MHz, kit gates
  restart    restart latency, divider delay, replica delay and the restart
             residual with the blocks on osc and the replica on ref_clk
  wake, load bias wake and code latency, once the DCO's pd port and the
             dither gate's load port exist

The lock codes come from the survey's rows alone, so local, restart, wake
and load run at once after the survey.

At 200 steps of a 1.25 ns period, and with 16 to 22 ns of settling after each
coarse change (design note "Period kick after a coarse code change"), the
survey alone takes about four and a half minutes of processor time at typ.
The local tables therefore hold five codes at 800 MHz and three at 960 and
640 MHz, so that the bench stays near eight minutes of processor time a
corner.
"""

import os
import pathlib
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import dco as dco_bench                        # noqa: E402
from benches import spice                                   # noqa: E402
from measure import detector, edges, latency, model_files, waves   # noqa: E402
from measure import restart as restart_measure              # noqa: E402

# ---- bench settings ---------------------------------------------------------
T_REF        = 25e-9        # 40 MHz reference
STEP         = 6.25e-12     # 200 steps of 1.25 ns, the transistor loop run's step
REF_EDGE     = 100e-12      # reference source edge ahead of the kit buffer
CODE_EDGE    = 50e-12       # code source edge
RUN_RISE     = 0.3e-9       # run rises before the first reference edge
REF_RISE     = 1.0e-9       # first reference rise, releases the ring
LATENCY_ROOM = 2.5e-9       # restart latency allowed for
SETTLE       = 22e-9        # after the restart, the period's creep within 0.01 ps
SKIP         = 1            # periods left out after a code change
COUNT        = 1            # periods read in each slot
GUESS_MARGIN = 1.1          # slot length over the expected periods
CODE_OHMS    = 1000         # code pins, about a kit buf_2 output
TARGETS      = ((800e6, 4), (960e6, 8), (640e6, 0))    # frequency and p, N = 20 first
LOCAL_REACH  = (2, 1, 1)    # local codes either side of the lock code, by target
RING_NODE    = dco_bench.RING_NODE
RUNS_AT_ONCE = int(os.environ.get("MODEL_RUNS", "4"))  # ngspice runs at once, fewer on a shared machine
REARM        = dco_bench.REARM

# Kit inverters that stand in for next stages on osc, each of about the
# gate width of the block's own osc inputs. The ring is read on ring2, ahead
# of the DCO's output stage, and its period with these gates was within
# 0.02 ps of that with the blocks themselves (band 10, fine 0, 56 and 63,
# typ), at a third of the run time.
STAND_IN = {
    "divider":     "Xdiv_in   div_in    osc  vdd_next 0 sg13g2_inv_2",
    "dither_gate": "Xdith_in  dith_in   osc  vdd_next 0 sg13g2_inv_4",
    "clk_buf":     "Xbuf_in   buf_in    osc  vdd_next 0 sg13g2_inv_1",
}


# ---- decks ------------------------------------------------------------------
DECK = """\
* model bench, {title}, {corner}
{header}
{cells}
.include {stdcells}

{body}

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
tran {step:.4e} {tstop:.4e} 0 {step:.4e}
wrdata {name}.txt {vectors}
.endc
.end
"""


def run_spice(deck, folder, name):
    """One ngspice run, its wall time printed as a note.

    Runs overlap (measure_blocks), so the processor time of one run cannot
    be told from the bench's, which its closing note gives for all of them."""
    wall = time.time()
    log = spice.run(deck, folder, name, timeout=3600)
    print(f"# run {name}: {time.time() - wall:.0f} s wall", flush=True)
    return log


def deck_text(corner, title, name, body, tstop, vectors):
    """A transient at the loop run's step, writing the vectors to NAME.txt."""
    return DECK.format(title=title, corner=corner["name"], header=spice.header_lines(),
                       cells=spice.netlist_lines(), stdcells=spice.stdcell_netlist(), body=body,
                       step=STEP, tstop=tstop, name=name, vectors=vectors)


# ---- DCO runs ---------------------------------------------------------------
DCO_BODY = """\
* ---- supplies ---------------------------------------------------------------
Vdco      vdd_dco   0  {vdd}
Vlogic    vdd_logic 0  {vdd}
Vnext     vdd_next  0  {vdd}

* ---- codes, stepped at each slot, through a buffer's resistance -------------
{codes}

* ---- run and reference through kit buffers ----------------------------------
Vrun      run_src     0  PWL(0 0 {run_rise:.4e} 0 {run_end:.4e} {vdd})
Vref      ref_clk_src 0  PULSE(0 {vdd} {ref_start:.4e} {edge:.3e} {edge:.3e} {ref_high:.4e} {ref_period:.4e})
{buffers}

* ---- device under test and its next stages ----------------------------------
{dco}
{loads}"""


def ports(netlist, cell):
    """Port names of a subcircuit in the netlist, continuation lines too."""
    pattern = rf"^\s*\.subckt\s+{cell}\s+([^\n]*(?:\n\+[^\n]*)*)"
    match = re.search(pattern, netlist, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise spice.SpiceError(f"subcircuit {cell} missing from the netlist")
    return [name for name in match.group(1).replace("\n+", " ").split() if "=" not in name]


def slot_plan(slots):
    """Start of each slot and the end of the run.

    Each slot is a dict of coarse, fine, dith, p, guess (longest expected
    period, s) and settle (time let pass before SKIP, s). The first slot
    starts at the release and also allows for the restart latency."""
    starts, ends = [], []
    time_s = REF_RISE
    for index, slot in enumerate(slots):
        starts.append(time_s)
        time_s += (slot.get("settle", 0) + (SKIP + COUNT + 1) * slot["guess"] * GUESS_MARGIN
                   + (LATENCY_ROOM if index == 0 else 0))
        ends.append(time_s)
    return starts, ends


def pwl(levels, starts):
    """Steps at the slot starts, each ending at its start."""
    points = [(0.0, levels[0])]
    for start, level, before in zip(starts[1:], levels[1:], levels[:-1]):
        if level != before:
            points += [(start - CODE_EDGE, before), (start, level)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def code_bits(slot):
    bits = {f"c{b}": (slot["coarse"] >> b) & 1 for b in range(4)}
    bits.update({f"f{b}": (slot["fine"] >> b) & 1 for b in range(6)})
    bits.update({f"p{b}": (slot.get("p", 4) >> b) & 1 for b in range(4)})
    bits.update({f"frac{b}": 0 for b in range(4)})
    bits["dith"] = slot.get("dith", 0)
    bits["pd"] = 0
    return bits


def dco_deck(corner, name, slots, loads=(), extra=(), tstop=0.0):
    """One restart, then the slots in turn. loads names the next stages that
    are the blocks themselves; a kit gate stands in for each other one.
    extra holds further deck lines, and tstop a least end of the run."""
    vdd = corner["vdd"]
    netlist = spice.netlist_lines()
    starts, ends = slot_plan(slots)
    table = [code_bits(slot) for slot in slots]

    # every port of the dco is joined to the net of its name
    dco_ports = ports(netlist, "dco")
    driven = [pin for pin in table[0]
              if pin in dco_ports or re.fullmatch(r"(p|frac)\d", pin)]
    codes = []
    for pin in driven:
        levels = [row[pin] * vdd for row in table]
        source = (f"PWL({pwl(levels, starts)})" if len(set(levels)) > 1 else f"{levels[0]:.4g}")
        codes += [f"V{pin:<8} {pin}_src {'0':<4} {source}",
                  f"R{pin:<8} {pin}_src {pin:<8} {CODE_OHMS:g}"]
    buffers = [f"Xb_{net:<8} {net:<8} {net}_src vdd_logic 0 sg13g2_buf_2"
               for net in ("run", "ref_clk")]
    nets = {"vdd": "vdd_dco", "vss": "0"}
    dco = "Xdco      " + " ".join(nets.get(pin, pin) for pin in dco_ports) + " dco"

    present = dco_bench.blocks_present(netlist)
    missing = sorted(set(loads) - present)
    if missing:
        raise spice.SpiceError(f"next stages {missing} missing from the netlist")
    load_lines = "\n".join([dco_bench.NEXT_STAGES[name] if name in loads else STAND_IN[name]
                            for name in dco_bench.NEXT_STAGES] + list(extra))
    more = ("v(div_clk)" if "divider" in loads else "") + (" v(ref_late)" if extra else "")

    body = DCO_BODY.format(
        vdd=vdd, codes="\n".join(codes), run_rise=RUN_RISE, run_end=RUN_RISE + REF_EDGE,
        ref_start=REF_RISE - REF_EDGE / 2, edge=REF_EDGE, ref_high=T_REF / 2 - REF_EDGE,
        ref_period=T_REF, buffers="\n".join(buffers), dco=dco, loads=load_lines)
    vectors = f"v(osc) v({RING_NODE}) v(ref_clk) v(run) {more}"
    return (deck_text(corner, f"dco run {name}", name, body, max(ends[-1], tstop), vectors),
            starts, ends)


def read_waves(path):
    """Vectors of a wrdata file; a time point that ngspice wrote twice is dropped."""
    data = waves.read_wrdata(path)
    keep = np.append(np.diff(data["time"]) > 0, True)
    return {key: vector[keep] for key, vector in data.items()}


class ShortSlot(spice.SpiceError):
    """A slot ended before it held the ring rises that it needs."""


def read_run(path, vdd, slots, starts, ends):
    """Period of each slot, the restart latency and the osc and div_clk rises."""
    data = read_waves(path)
    t = data["time"]
    # A fine change from 63 to 0 that came on a ring rise kicked ring2 back
    # through vdd/2, and the second rise 70 ps later made the slot read
    # 10.4 ps short (band 4 at fast_wcs, CI run started 2026-12-23 07:08 UTC).
    ring = edges.rises(t, data[f"v({RING_NODE})"], vdd / 2, REARM * vdd)
    osc = edges.crossings(t, data["v(osc)"], vdd / 2, rising=True)
    ref = edges.crossings(t, data["v(ref_clk)"], vdd / 2, rising=True)
    run = edges.crossings(t, data["v(run)"], vdd / 2, rising=True)
    restart, release = latency.restart_latency(run, ref, osc)

    periods, drifts = [], []
    for index, (slot, start, end) in enumerate(zip(slots, starts, ends)):
        settled = (release if index == 0 else start) + slot.get("settle", 0)
        inside = ring[(ring > settled) & (ring < end)]
        span = inside[SKIP:SKIP + COUNT + 1]
        if span.size < COUNT + 1:
            raise ShortSlot(f"{pathlib.Path(path).name}: slot {index} holds {inside.size} ring "
                            f"rises after settling, {SKIP + COUNT + 1} needed")
        periods.append((span[-1] - span[0]) / COUNT)
        # change of the period over the last cycle before the one read
        if slot.get("settle", 0):
            drifts.append(abs(inside[SKIP + 1] - 2 * inside[SKIP] + inside[SKIP - 1]))
    divided = (edges.crossings(t, data["v(div_clk)"], vdd / 2, rising=True)
               if "v(div_clk)" in data else None)
    stopped = (latency.stopped_level(t, data["v(div_clk)"], run[0], vdd)
               if "v(div_clk)" in data else None)
    late = (edges.crossings(t, data["v(ref_late)"], vdd / 2, rising=True)
            if "v(ref_late)" in data else None)
    return periods, restart, osc, divided, drifts, ref, late, stopped


def simulate(corner, folder, name, slots, loads=(), extra=(), tstop=0.0):
    """One DCO run: a dict of the slots' periods, the restart latency, the
    osc, div_clk, ref_clk and ref_late rises, the slots' times, the change
    of the period over the last settling cycle of each slot that settles
    and div_clk's level before run rises (None without the divider)."""
    deck, starts, ends = dco_deck(corner, name, slots, loads, extra, tstop)
    run_spice(deck, folder, name)
    periods, restart, osc, divided, drifts, ref, late, stopped = read_run(
        pathlib.Path(folder) / f"{name}.txt", corner["vdd"], slots, starts, ends)
    return {"periods": periods, "restart": restart, "osc": osc, "divided": divided,
            "ref": ref, "late": late, "starts": starts, "ends": ends,
            "drift": max(drifts, default=0.0), "stopped": stopped}


# ---- survey: both ends and the band search code of every band ---------------
# A coarse change moves the period by up to 200 ps, more for a higher bit and
# more when a bit turns on, and the bias recovers in 10 to 20 ns (design note
# "Period kick after a coarse code change"). The bands are visited in Gray
# order from band 15 to band 4, so each change moves one bit, only six turn a
# bit on, and bit 2 turns on only among the slow bands. Each change is let
# settle for as long as its bit needs, in time rather than cycles, to within
# about 0.05 ps of period.
# The order is cut in two decks that run at once. Each restarts at its first
# band and lets it settle for SETTLE, as after any restart. The slow bands
# take longer slots, so the first deck holds nine bands and the second seven,
# about 190 ns of simulated time each.
GRAY_BANDS  = [15, 14, 12, 13, 9, 8, 10, 11, 3, 2, 0, 1, 5, 7, 6, 4]
SURVEY_RUNS = (("survey_a", GRAY_BANDS[:9]), ("survey_b", GRAY_BANDS[9:]))
SETTLE_ON   = (16e-9, 18e-9, 20e-9, 22e-9)  # after bit 0 to 3 turns on
SETTLE_OFF  = (3e-9, 5e-9, 8e-9, 12e-9)     # after bit 0 to 3 turns off
SURVEY_FINE = (56, 63, 0)                   # order in each band, the search code first
STRETCHES   = (1.0, 1.3)                    # slot lengths tried, over the guess


def resistor_corner(header):
    """Corner of the kit's resistors in the header's .lib lines."""
    match = re.search(r"cornerRES\.lib\s+res_(\w+)", header)
    if not match:
        raise spice.SpiceError("the header names no resistor corner")
    return match.group(1)


def period_guess(corner, coarse, fine):
    """Longest period expected at a code: typ band 0 at fine 63 is 1.66 ns,
    ss runs about 15 % longer beyond its supply, and the band's period falls
    about as 17 / (17 + coarse). A slot that proves short reruns the survey
    with longer slots.

    ff with wcs passives is the ring's slowest corner, because the leg bias
    follows the resistors: band 0 at fine 63 ran at 476.96 MHz there against
    614.97 MHz at typ (DCO bench, CI run started 2026-12-23 07:08 UTC,
    schematic). Its slots start as long as the second try's, which every
    survey at that corner needed before."""
    process = 1.15 if corner.get("process") == "ss" else 1.02
    if (corner.get("process"), corner.get("res")) == ("ff", "wcs"):
        process *= STRETCHES[1]
    base = 1.664e-9 * process * 1.2 / corner["vdd"]
    return base * 17 / (17 + coarse) * (1 + 0.09 * (fine - 63) / 63)


def survey_slots(corner, bands=GRAY_BANDS, stretch=1.0):
    """Slots of the bands in turn, the first band after the restart."""
    slots, previous = [], None
    for coarse in bands:
        for index, fine in enumerate(SURVEY_FINE):
            guess = period_guess(corner, coarse, fine) * stretch
            settle = 0
            if index == 0 and previous is not None:
                bit = (coarse ^ previous).bit_length() - 1
                settle = (SETTLE_ON if coarse & (1 << bit) else SETTLE_OFF)[bit]
            elif index == 0:
                settle = SETTLE
            slots.append({"coarse": coarse, "fine": fine, "settle": settle, "p": 4,
                          "guess": guess})
        previous = coarse
    return slots


def survey(corner, folder, name="survey", bands=GRAY_BANDS):
    """Rows (coarse, fine, period_s) at SURVEY_FINE in each band of bands,
    and the largest change of the period over the last settling cycle of a
    band."""
    for stretch in STRETCHES:
        slots = survey_slots(corner, bands, stretch)
        try:
            run = simulate(corner, folder, name, slots)
        except ShortSlot:
            continue
        return [(s["coarse"], s["fine"], p) for s, p in zip(slots, run["periods"])], run["drift"]
    raise spice.SpiceError(f"{name}: a slot was short even with "
                           f"{STRETCHES[-1] - 1:.0%} longer slots")


# ---- lock codes -------------------------------------------------------------
def band_of(rows, period):
    """Fastest band still slower than period at fine 56, as the band search takes."""
    at56 = {c: p for c, f, p in rows if f == 56}
    slower = [c for c, p in at56.items() if p >= period]
    if not slower:
        raise spice.SpiceError(f"no band is slower than {period * 1e12:.1f} ps at fine 56")
    return max(slower)


def fine_estimate(rows, coarse, period):
    """Fine code of period in a band, linear between the measured codes."""
    band = sorted((f, p) for c, f, p in rows if c == coarse)
    codes = np.array([f for f, _ in band], dtype=float)
    times = np.array([p for _, p in band])
    if not times[0] <= period <= times[-1]:
        raise spice.SpiceError(f"band {coarse} spans {times[0] * 1e12:.1f} to "
                               f"{times[-1] * 1e12:.1f} ps, not {period * 1e12:.1f} ps")
    return int(np.clip(np.round(np.interp(period, times, codes)), 0, 63))


# ---- local tables, restart and divider delay --------------------------------
SETTLE_BAND = 28e-9         # after a change of several coarse bits


def slot_guess(rows, coarse, fine):
    """Longest survey period of the band at fine and above, 3 % over."""
    return max(p for c, f, p in rows if c == coarse and f >= fine) * 1.03


def local_slots(rows, targets):
    """Segments at each target's band, the first after the restart.

    The run restarts at the first target's code, the code a relock restarts
    from. Returns the slots and, for each target, its band, estimate, p and
    the indices of its plain slots and of its dither slot (first only)."""
    slots, plan = [], []
    for number, (frequency, p) in enumerate(targets):
        period = 1 / frequency
        coarse = band_of(rows, period)
        estimate = fine_estimate(rows, coarse, period)
        reach = LOCAL_REACH[number]
        fines = [f for f in range(estimate - reach, estimate + reach + 1) if 0 <= f <= 63]
        fines.remove(estimate)
        fines.insert(0, estimate)
        guess = slot_guess(rows, coarse, max(fines))
        plain, dither = {}, None
        for index, fine in enumerate(fines):
            settle = (SETTLE if not slots else SETTLE_BAND) if index == 0 else 0
            plain[fine] = len(slots)
            slots.append({"coarse": coarse, "fine": fine, "p": p, "settle": settle,
                          "guess": guess})
            # the dither slot follows the plain slot of the same code
            if number == 0 and index == 0:
                dither = len(slots)
                slots.append({"coarse": coarse, "fine": fine, "dith": 1, "p": p,
                              "guess": guess})
        plan.append({"frequency": frequency, "p": p, "coarse": coarse, "estimate": estimate,
                     "plain": plain, "dither": dither})
    return slots, plan


def local(corner, folder, slots, plan):
    """Local rows, the dither step and the fine step at 800 MHz, from the
    slots and plan of local_slots."""
    run = simulate(corner, folder, "local", slots)
    periods = run["periods"]
    local_rows = []
    for segment in plan:
        local_rows += [(segment["coarse"], fine, periods[k])
                       for fine, k in sorted(segment["plain"].items())]
    first = plan[0]
    codes = sorted(first["plain"])
    step = np.polyfit(codes, [periods[first["plain"][f]] for f in codes], 1)[0]
    plain = periods[first["plain"][first["estimate"]]]
    return local_rows, {"plan": plan, "dither_lsb": (periods[first["dither"]] - plain) / step,
                        "fine_step": step, "drift": run["drift"], "lock_period": plain}


# The restart run holds the blocks themselves on osc, as the loop does, from
# the release at the 800 MHz lock code to the first div_clk rise. The divider
# counts 16 there, whose first divided edge comes soonest: its output is
# retimed to an osc edge, so its delay does not move with N (185.42, 185.47
# and 185.33 ps at N = 16, 20 and 24 in a scratch divider deck of this bench
# at typ, schematic, before the divider's count flop and clock gate were
# added). It moves by 3.5 ps from 640 to 960 MHz with the osc edge (typ,
# schematic), which the one delay that the model takes leaves out.
# The restart replica and the detector are on the same reference, and the
# run goes on past the second reference rise, whose ref_late rise gives the
# replica's delay (its first starts from the operating point). The residual
# is the first divided rise less ref_late at a ring of the period read.
# div_clk's level from the operating point up to the rise of run is the
# level at which the divider holds it while run is low.
RESTART_HOLD = 18e-9        # settling before the period read, past the first div_clk rise
RESTART_P    = 0            # N = 16
RESTART_TAIL = 2.5e-9       # past the second reference rise
REPLICA_LINES = (
    "Xrep      ref_clk c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 pd rbn rbp ref_late vdd_next 0 restart_replica",
    "Xpd       ref_late div_clk late vdd_next 0 bbpd",
)


def restart(corner, folder, coarse, fine, guess):
    """Restart latency, divider delay, replica delay, residual and the
    period, all on the blocks."""
    slots = [{"coarse": coarse, "fine": fine, "p": RESTART_P, "settle": RESTART_HOLD,
              "guess": guess}]
    run = simulate(corner, folder, "restart", slots, loads=tuple(dco_bench.NEXT_STAGES),
                   extra=REPLICA_LINES, tstop=REF_RISE + T_REF + RESTART_TAIL)
    replica = restart_measure.replica_delay(run["ref"], run["late"], T_REF / 4)
    release = run["ref"][0]
    residual = restart_measure.restart_residual(release, run["osc"], run["divided"],
                                                16 + RESTART_P, run["periods"][0], replica)
    return {"latency": run["restart"], "period": run["periods"][0],
            "divider_delay": latency.edge_delay(run["osc"], run["divided"]),
            "divider_stopped": run["stopped"], "replica_delay": replica, "residual": residual}


# ---- detector and receiver ---------------------------------------------------
# The reference reaches the detector as in the loop deck, through 50 ohm, the
# 1 pF pad and the receiver, and div_clk through an inverter of about the
# divider's output stage. Each decision is one transient from an operating
# point with the latch holding the given history, read 3 ns after the
# reference rise, and the flip is bisected for each history.
DETECTOR_LIMIT  = 50e-12    # widest difference tried either side
DETECTOR_SPLITS = 10        # bisections, 0.1 ps at the end
WIDE_LIMIT      = 200e-12   # second bracket, where every decision fell on one side
WIDE_SPLITS     = 12        # bisections of the second, 0.1 ps at the end
REF_AT          = 0.5e-9    # reference source crossing
DIV_AT          = 0.75e-9   # divided source crossing at zero skew
SOURCE_EDGE     = 200e-12   # reference source edge, as in the loop deck
DIV_EDGE        = 40e-12    # divided source edge ahead of its inverter
READ_AFTER      = 3e-9      # late read this long after the reference rise

DETECTOR_DECK = """\
* model bench, detector and receiver, {corner}
{header}
{cells}
.include {stdcells}

.param skew      = 0
.param prev_late = 0
.param div_start = {{{div_start:.4e} + skew}}
.param div_end   = {{{div_end:.4e} + skew}}

* ---- supplies ---------------------------------------------------------------
Vana      vdda     0        {vdd}
Vdig      vddd     0        {vdd}

* ---- reference through pad --------------------------------------------------
Vref      ref_src  0        PWL(0 0 {ref_start:.4e} 0 {ref_end:.4e} {vdd})
Xsource   ref_src  ref_pad  0    rsil      w=2u     l=13.15u    $ 50 ohm
Xpad      ref_pad  0             cap_cmim  w=25.8u  l=25.8u     $ 1 pF
Xrx       ref_pad  ref_clk  vdda 0 ref_rx

* ---- loads of ref_clk: the DCO's restart flop and the logic's clock pin -----
Xrestart  restart_b  ref_clk  vddd 0 sg13g2_inv_1
Xclock    clock_b    ref_clk  vddd 0 sg13g2_inv_1
Cwref     ref_clk    0        20f                     $ wire estimate

* ---- divided clock ----------------------------------------------------------
Vdiv      div_src  0        PWL(0 {vdd} {{div_start}} {vdd} {{div_end}} 0)
Xdivout   div_clk  div_src  vddd 0 sg13g2_inv_1
Cwdiv     div_clk  0        10f                       $ wire estimate

* ---- detector ---------------------------------------------------------------
Xpd       ref_clk  div_clk  late vdda 0 bbpd
Cwlate    late     0        5f                        $ wire estimate
.ic v(xpd.raw_late)={{prev_late*vdd}} v(xpd.raw_early)={{vdd-prev_late*vdd}}

.control
let map = 0
{body}
.endc
.end
"""

DECISION = """\
let skew = {goal} - map
alterparam skew = $&skew
alterparam prev_late = {prior}
reset
let t_src = -1
let t_ref = -1
let t_div = -1
let late_v = -1
tran {step:.4e} {tstop:.4e} 0 {step:.4e}
meas tran t_src when v(ref_src)={mid} rise=1
meas tran t_ref when v(ref_clk)={mid} rise=1
meas tran t_div when v(div_clk)={mid} rise=1
let t_read = t_ref + {read:.4e}
meas tran late_v find v(late) at=$&t_read
let dt_seen = t_div - t_ref
let decision = -1
if late_v > {high}
  let decision = 1
end
if late_v < {low} and late_v > -0.5
  let decision = 0
end
echo "record: {prior} $&dt_seen $&decision $&t_src $&t_ref $&t_div $&late_v"
"""


def detector_body(vdd, limit=DETECTOR_LIMIT, splits=DETECTOR_SPLITS):
    """Control lines: one calibrating run, then a bisection for each history."""
    common = {"step": STEP, "tstop": REF_AT + 0.5e-9 + READ_AFTER, "mid": vdd / 2,
              "read": READ_AFTER, "high": 0.9 * vdd, "low": 0.1 * vdd}
    lines = [DECISION.format(goal=0, prior=0, **common),
             "let map = t_div - t_ref", "destroy all"]
    for prior in (0, 1):
        lines += [f"let low_goal = {-limit:.4e}", f"let high_goal = {limit:.4e}"]
        for goal in ("low_goal", "high_goal"):
            lines += [DECISION.format(goal=goal, prior=prior, **common), "destroy all"]
        for _ in range(splits):
            lines += ["let middle = (low_goal + high_goal) / 2",
                      DECISION.format(goal="middle", prior=prior, **common),
                      "if decision = 0", "  let low_goal = middle", "else",
                      "  let high_goal = middle", "end", "destroy all"]
    return "\n".join(lines)


def read_records(log, splits=DETECTOR_SPLITS):
    """Records (history, difference_s, decision) and the calibrating run's
    edges; a record with a failed measure is an error."""
    records = []
    for line in log.splitlines():
        if not line.startswith("record:"):
            continue
        fields = line.split()[1:]
        if len(fields) != 7:
            raise spice.SpiceError(f"detector: unreadable line {line!r}")
        prior, seen, decision, t_src, t_ref, t_div, late_v = (float(x) for x in fields)
        if min(t_src, t_ref, t_div) < 0:
            raise spice.SpiceError(f"detector: a measure failed in {line!r}")
        records.append({"prior": int(prior), "seen": seen, "decision": int(decision),
                        "t_src": t_src, "t_ref": t_ref, "t_div": t_div})
    expected = 1 + 2 * (2 + splits)
    if len(records) != expected:
        raise spice.SpiceError(f"detector: {len(records)} of {expected} decisions read")
    return records


def one_sided(histories):
    """True when every decision of some history fell on one side."""
    return any(len({decision for _, decision in history}) < 2 for history in histories)


def detector_run(corner, folder):
    """Offset, aperture and the receiver's delay.

    Where every decision of a history falls on one side of the first bracket,
    the offset lies beyond it, and the bisection runs again in a bracket four
    times as wide."""
    vdd = corner["vdd"]
    for name, limit, splits in (("detector", DETECTOR_LIMIT, DETECTOR_SPLITS),
                                ("detector_wide", WIDE_LIMIT, WIDE_SPLITS)):
        deck = DETECTOR_DECK.format(
            corner=corner["name"], header=spice.header_lines(), cells=spice.netlist_lines(),
            stdcells=spice.stdcell_netlist(), vdd=vdd,
            ref_start=REF_AT - SOURCE_EDGE / 2, ref_end=REF_AT + SOURCE_EDGE / 2,
            div_start=DIV_AT - DIV_EDGE / 2, div_end=DIV_AT + DIV_EDGE / 2,
            body=detector_body(vdd, limit, splits))
        log = run_spice(deck, folder, name)
        records = read_records(log, splits)
        calibration, decisions = records[0], records[1:]
        histories = [[(r["seen"], r["decision"]) for r in decisions if r["prior"] == prior]
                     for prior in (0, 1)]
        if not one_sided(histories):
            break
        print(f"# detector: every decision of a history on one side within "
              f"{limit * 1e12:.0f} ps")
    figures = detector.offset_aperture(*histories)
    figures["receiver_delay"] = calibration["t_ref"] - calibration["t_src"]
    return figures


# ---- bias wake and code latency ---------------------------------------------
# A block without the port that a deck needs raises Missing, which fails the
# bench, so no value is ever printed in its place. Ports are joined to nets
# of their own names, so the fine_in, load and f ports of the dither gate
# meet the sources and the DCO's fine pins by name.
WAKE_AT     = 2e-9          # pd falls and run rises
WAKE_RECORD = 60e-9         # stopped ring after the wake, the final bias at its end
WAKE_SHARE  = 0.01          # bias within 1 %

WAKE_BODY = """\
Vdco      vdd_dco   0  {vdd}
Vlogic    vdd_logic 0  {vdd}
{codes}
Vpd       pd_src    0  PWL(0 {vdd} {wake:.4e} {vdd} {wake_end:.4e} 0)
Vrun      run_src   0  PWL(0 0 {wake:.4e} 0 {wake_end:.4e} {vdd})
Vref      ref_clk_src 0 0
Xb_pd     pd        pd_src      vdd_logic 0 sg13g2_buf_2
Xb_run    run       run_src     vdd_logic 0 sg13g2_buf_2
Xb_ref    ref_clk   ref_clk_src vdd_logic 0 sg13g2_buf_2
{dco}
{loads}

* One coarse unit of each enable on the DCO's bias lines and on the enable
* lines of every coarse bit set, which take the bias through their passes and
* settle last, held in saturation at vdd/2, reads the current that a leg
* would carry, as the standby bench does.
{probes}
Vmid      mid_probe 0         {mid}
Vprobe    vdd_probe 0         {vdd}"""


PROBE_N = ("XPn{s:<7} probe_n{s:<3} {line:<15} 0         0         sg13_lv_nmos  "
           "w=3u  l=0.26u   $ n enable unit\n"
           "Vprobe_n{s:<2} mid_probe probe_n{s} 0")
PROBE_P = ("XPp{s:<7} probe_p{s:<3} {line:<15} vdd_probe vdd_probe sg13_lv_pmos  "
           "w=6u  l=0.26u   $ p enable unit\n"
           "Vprobe_p{s:<2} probe_p{s} mid_probe 0")


def wake_probes(coarse):
    """Probe suffixes and their lines: the bias lines and the enable lines of
    every coarse bit set in the code."""
    probes = {"": ("xdco.vbn", "xdco.vbp")}
    for bit in range(4):
        if (coarse >> bit) & 1:
            probes[str(bit)] = (f"xdco.enable_n{bit}", f"xdco.enable_p{bit}")
    return probes


def bias_wake(corner, folder, coarse, fine):
    """Time from pd falling to the leg current within 1 %, the latest of the
    n and p enable probes on the bias lines and on the lines of every coarse
    bit set.

    The ring stays stopped after the wake (no reference rise), as it is in the
    half cycle before the restart, so the final current is that of a stopped
    ring."""
    netlist = spice.netlist_lines()
    dco_ports = ports(netlist, "dco")
    if "pd" not in dco_ports:
        raise Missing("bias_wake_ns: the dco has no pd port yet")
    vdd = corner["vdd"]
    bits = code_bits({"coarse": coarse, "fine": fine})
    codes = [f"V{pin:<8} {pin} 0 {bits[pin] * vdd:.4g}" for pin in bits
             if pin in dco_ports and pin not in ("pd",)]
    nets = {"vdd": "vdd_dco", "vss": "0"}
    probes = wake_probes(coarse)
    lines = [PROBE_N.format(s=s, line=n) + "\n" + PROBE_P.format(s=s, line=p)
             for s, (n, p) in probes.items()]
    body = WAKE_BODY.format(
        vdd=vdd, mid=vdd / 2, codes="\n".join(codes), wake=WAKE_AT, probes="\n".join(lines),
        wake_end=WAKE_AT + CODE_EDGE,
        dco="Xdco      " + " ".join(nets.get(pin, pin) for pin in dco_ports) + " dco",
        loads="\n".join(STAND_IN.values()).replace("vdd_next", "vdd_logic"))
    deck = deck_text(corner, "bias wake", "wake", body, WAKE_AT + WAKE_RECORD,
                     "v(pd) " + " ".join(f"i(vprobe_{side}{s})" for s in probes
                                         for side in ("n", "p")))
    run_spice(deck, folder, "wake")
    data = read_waves(pathlib.Path(folder) / "wake.txt")
    fall = edges.crossings(data["time"], data["v(pd)"], vdd / 2, rising=False)
    if fall.size == 0:
        raise spice.SpiceError("wake: pd never fell")
    return max(latency.settling_time(data["time"], data[f"i(vprobe_{side}{s})"], fall[0],
                                     WAKE_SHARE)
               for s in probes for side in ("n", "p"))


LOAD_AFTER = 10e-9          # record after the toggle


def code_latency(corner, folder, coarse, fine):
    """osc rises from the load toggle to the change of the bank, the ring running.

    fine_in moves from fine to fine + 1 (or fine - 1 at the top) at the first
    fall of ref_clk after the release, and load toggles there, as the logic
    does. The bank change is read on the dither gate's f0 output, which
    either move changes."""
    netlist = spice.netlist_lines()
    gate_ports = ports(netlist, "dither_gate")
    if "load" not in gate_ports:
        raise Missing("code_latency_cycles: the dither gate has no load port yet")
    # First run on the gate with the load port: 3 cycles at typ, schematic.
    vdd = corner["vdd"]
    dco_ports = ports(netlist, "dco")
    toggle = REF_RISE + T_REF / 2
    after = fine + 1 if fine < 63 else fine - 1
    codes = []
    for b in range(4):
        codes.append(f"Vc{b}       c{b}  0  {((coarse >> b) & 1) * vdd:.4g}")
        codes.append(f"Vfrac{b}    frac{b}  0  0")
    for b in range(6):
        before_v, after_v = ((fine >> b) & 1) * vdd, ((after >> b) & 1) * vdd
        codes.append(f"Vfine_in{b} fine_in{b} 0  PWL(0 {before_v:.4g} {toggle:.4e} {before_v:.4g} "
                     f"{toggle + CODE_EDGE:.4e} {after_v:.4g})")
    if "pd" in dco_ports:
        codes.append("Vpd       pd  0  0")
    nets = {"vdd": "vdd_dco", "vss": "0"}
    gate_nets = {"vdd": "vdd_next", "vss": "0"}
    loads = "\n".join(dco_bench.NEXT_STAGES[name] if name == "clk_buf" else STAND_IN[name]
                      for name in ("divider", "clk_buf"))
    codes.append(f"Vload     load_src  0  PWL(0 0 {toggle:.4e} 0 {toggle + CODE_EDGE:.4e} {vdd})")
    buffers = [f"Xb_{net:<8} {net:<8} {net}_src vdd_logic 0 sg13g2_buf_2"
               for net in ("run", "ref_clk", "load")]
    gate = ("Xdith     " + " ".join(gate_nets.get(pin, pin) for pin in gate_ports)
            + " dither_gate")
    body = DCO_BODY.format(
        vdd=vdd, codes="\n".join(codes), run_rise=RUN_RISE, run_end=RUN_RISE + REF_EDGE,
        ref_start=REF_RISE - REF_EDGE / 2, edge=REF_EDGE, ref_high=T_REF / 2 - REF_EDGE,
        ref_period=T_REF, buffers="\n".join(buffers),
        dco="Xdco      " + " ".join(nets.get(pin, pin) for pin in dco_ports) + " dco",
        loads=gate + "\n" + loads)
    deck = deck_text(corner, "code latency", "load", body, toggle + LOAD_AFTER,
                     "v(osc) v(load) v(f0)")
    run_spice(deck, folder, "load")
    data = read_waves(pathlib.Path(folder) / "load.txt")
    t = data["time"]
    osc = edges.crossings(t, data["v(osc)"], vdd / 2, rising=True)
    toggled = edges.crossings(t, data["v(load)"], vdd / 2, rising=True)
    bank = edges.crossings(t, data["v(f0)"], vdd / 2, rising=bool(after & 1))
    if toggled.size == 0:
        raise spice.SpiceError("load: the load toggle never came")
    changed = bank[bank > toggled[0]]
    if changed.size == 0:
        raise spice.SpiceError("load: f0 never changed after the toggle")
    return latency.code_latency_cycles(osc, toggled[0], changed[0])


class Missing(spice.SpiceError):
    """A parameter that cannot be measured on the blocks as they stand."""


# ---- model ------------------------------------------------------------------
MODEL_RUNNER  = spice.ROOT / "model/run_model.py"
MODEL_FIGURES = ("cold_start_us", "relock_cycles", "bandwidth_mhz", "ref_spur_dbc",
                 "model_assertion_failures")
MODEL_ALWAYS  = "model_assertion_failures"


def run_model(table, params, folder):
    """The model's figures from its runner.

    A runner that fails, or prints no assertion count, fails the bench. A row
    whose cases could not all be measured is left unprinted by the runner, so
    its row in sign-off has no value and fails; the bench names it here."""
    if not MODEL_RUNNER.is_file():
        raise spice.SpiceError(f"model runner missing: {MODEL_RUNNER}")
    command = [sys.executable, str(MODEL_RUNNER), "--table", str(table), "--params", str(params),
               "--out", str(folder)]
    proc = subprocess.run(command, capture_output=True, text=True, cwd=spice.ROOT)
    (folder / "model.log").write_text(proc.stdout + proc.stderr)
    for line in proc.stdout.splitlines():
        if line.startswith("model"):
            print(f"# {line}")
    if proc.returncode != 0:
        raise spice.SpiceError(f"model runner failed, see {folder / 'model.log'}")
    found = spice.values(proc.stdout)
    if MODEL_ALWAYS not in found:
        raise spice.SpiceError(f"model runner printed no {MODEL_ALWAYS}, "
                               f"see {folder / 'model.log'}")
    for name in MODEL_FIGURES:
        if name not in found:
            print(f"# model: {name} not printed by the runner, see {folder / 'model.log'}")
    return {name: found[name] for name in MODEL_FIGURES if name in found}


# ---- main -------------------------------------------------------------------
def measure_blocks(corner, folder):
    """Every measurement of the bench at the corner, printed in a fixed order.

    The two survey decks and the detector deck run at once. The lock codes
    come from the survey's rows, and then the local, restart, wake and code
    latency decks run at once; none takes another's result. Writes
    period_table.csv and model_params.txt into folder and returns a dict of
    their paths, the table's rows, the parameters, the 800 MHz lock code
    (coarse, integral code) and the parts that could not be measured."""
    print("# figures below from this bench's ngspice runs on the schematics, "
          f"step {STEP * 1e12:.2f} ps")
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as runs:
        detector = runs.submit(detector_run, corner, folder)
        halves = [runs.submit(survey, corner, folder, name, bands)
                  for name, bands in SURVEY_RUNS]
        rows, drift = [], 0.0
        for half in halves:
            half_rows, half_drift = half.result()
            rows += half_rows
            drift = max(drift, half_drift)

        # lock codes from the survey
        slots, plan_all = local_slots(rows, TARGETS)
        plan = plan_all[0]
        lock = (plan["coarse"], plan["estimate"])
        guess = slot_guess(rows, *lock)
        local_run = runs.submit(local, corner, folder, slots, plan_all)
        restart_run = runs.submit(restart, corner, folder, *lock, guess)
        parts = [(name, runs.submit(part, corner, folder, *lock), scale)
                 for name, part, scale in (("bias_wake_ns", bias_wake, 1e9),
                                           ("code_latency_cycles", code_latency, 1))]

        local_rows, found = local_run.result()
        table_rows = model_files.assemble_table(rows, local_rows)
        print(f"survey_settle_drift_ps = {drift * 1e12:.3f}")
        print(f"local_settle_drift_ps = {found['drift'] * 1e12:.3f}")
        for segment in found["plan"]:
            n = 16 + segment["p"]
            print(f"lock_band_n{n} = {segment['coarse']}")
            print(f"lock_fine_n{n} = {segment['estimate']}")
        icode = model_files.lock_code(table_rows, plan["coarse"], 1 / plan["frequency"],
                                      found["dither_lsb"])
        print(f"lock_icode_n20 = {icode}")
        print(f"fine_step_800_ps = {found['fine_step'] * 1e12:.3f}")
        print(f"dither_step_lsb = {found['dither_lsb']:.3f}")
        blocks = restart_run.result()
        print(f"restart_latency_ps = {blocks['latency'] * 1e12:.1f}")
        print(f"divider_delay_ps = {blocks['divider_delay'] * 1e12:.2f}")
        print(f"divider_stopped_level = {blocks['divider_stopped']}")
        print(f"replica_delay_ps = {blocks['replica_delay'] * 1e12:.1f}")
        print(f"restart_residual_ps = {blocks['residual'] * 1e12:.1f}")
        print(f"stand_in_error_ps = {(found['lock_period'] - blocks['period']) * 1e12:.3f}")

        figures = detector.result()
        print(f"detector_offset_ps = {figures['offset'] * 1e12:.3f}")
        print(f"detector_aperture_ps = {figures['aperture'] * 1e12:.3f}")
        print(f"detector_hysteresis_ps = {figures['hysteresis'] * 1e12:.3f}")
        print(f"receiver_delay_ps = {figures['receiver_delay'] * 1e12:.1f}")

        params = {
            "dither_lsb":           found["dither_lsb"],
            "restart_latency_ps":   blocks["latency"] * 1e12,
            "divider_delay_ps":     blocks["divider_delay"] * 1e12,
            "divider_stopped_level": blocks["divider_stopped"],
            "detector_offset_ps":   figures["offset"] * 1e12,
            "detector_aperture_ps": figures["aperture"] * 1e12,
            "receiver_delay_ps":    figures["receiver_delay"] * 1e12,
            "replica_delay_ps":     blocks["replica_delay"] * 1e12,
        }
        failures = []
        for name, part, scale in parts:
            try:
                params[name] = part.result() * scale
                print(f"{name} = {params[name]:.3f}")
            except Missing as exc:
                failures.append(str(exc))

    table, params_path = folder / "period_table.csv", folder / "model_params.txt"
    model_files.write_table(table, table_rows)
    comments = [f"corner {corner['name']}", f"temp_c {corner['temp']:g}",
                f"vdd_v {corner['vdd']:g}", "measured by benches/model.py on the schematics"]
    missing = model_files.write_params(params_path, params, comments)
    if missing:
        failures.append(f"model not run, parameters missing: {', '.join(missing)}")
    return {"table": table, "params": params_path, "rows": table_rows, "values": params,
            "lock": (plan["coarse"], icode), "failures": failures}


def main():
    spice.yield_to_loop()
    wall = time.time()
    corner = dict(spice.corner(), res=resistor_corner(spice.header_lines()))
    folder = spice.run_dir()
    try:
        measured = measure_blocks(corner, folder)
        if measured["failures"]:
            raise spice.SpiceError("; ".join(measured["failures"]))
        print("# figures below from the real-number model (model/run_model.py)")
        for name, value in run_model(measured["table"], measured["params"], folder).items():
            print(f"{name} = {value:g}")
    finally:
        print(f"model_wall_s = {time.time() - wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError, OSError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_processor_time("model")
