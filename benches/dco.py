# ----------------------------------------------------------------------------
# dco.py    DCO tuning table with its next stages
# ----------------------------------------------------------------------------
"""DCO range, overlap and supply pushing at one corner, from the band ends
and two pushing runs. With DCO_TABLE set (`make dco`) the tuning table's fine
sweep, dither, restart and power runs follow; with --bands, the band ends and
the range figures only."""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                   # noqa: E402
from measure import edges, latency, power, table, waves     # noqa: E402

# ---- bench settings ---------------------------------------------------------
F_TARGET     = 800e6        # loop frequency, N = 20
FIXED_CODE   = (8, 32)      # corner-spread code
RUN_RISE     = 0.3e-9       # run rises before the first reference edge
REF_RISE     = 1.0e-9       # first reference rise, releases the ring
REF_PERIOD   = 25e-9
REF_EDGE     = 100e-12      # source edge ahead of the kit buffer
CODE_EDGE    = 50e-12       # fine code source edge ahead of the kit buffer
FIRST_SKIP   = 8            # periods left out after the restart
SWEEP_SKIP   = 20           # the same ahead of the fine sweep, settled to 0.05 %
NEXT_SKIP    = 1            # periods left out after a fine code change
COUNT        = 2            # periods averaged in each slot
STEPS        = 50           # time steps a period, at most
GUESS_MARGIN = 1.03         # slot length over the longest expected period
LATENCY_ROOM = 2.5e-9       # restart latency allowed for
TOP_GUESS    = 1.0e-9       # slow end of band 15 at 1.2 V
STEP_ROOM    = 1.12         # next band's slow end over this band's
SETTLE_OFF   = 3e-9         # after coarse bit 0 turns off
DIVIDE_P     = (0, 0, 1, 0) # p[3:0] = 4, N = 20
PLOT_CODES   = (0, 16, 32, 48, 63)
RANGE_DECKS  = ((15,), (2,), (1,), (0,))   # reduced range decks, top down
LOW_PAIRS    = (0, 1)       # bands whose overlap with the next one up is read
RETRIES      = 3            # runs of a deck whose slot was short, resized each time
BANDS_ONLY   = "--bands"    # argument: band ends and range figures only
TABLE_RUNS   = "DCO_TABLE"  # set: the tuning table's runs, which no row reads
PUSH_STEP    = 0.03         # supply step of the pushing runs, 30 mV each way
CODE_SOURCE_OHMS = 1000     # static pins, about a kit buf_2 output

# Periods are read on the ring, ahead of the output stage, whose delay moves
# by a picosecond or two with the state of the divider input it drives.
RING_NODE    = "xdco.ring2"
REARM        = 0.25         # ring rises counted after a fall below this share of vdd

# Kit gates that stand in for a next stage not yet in blocks/, by input load
STAND_IN = {
    "dither_gate": "Xdith_load dith_load_out osc vdd_next 0 sg13g2_inv_4",
    "clk_buf":     "Xbuf_load  clk_out       osc vdd_next 0 sg13g2_inv_2",
}

NEXT_STAGES = {
    "divider":     "Xdiv      osc p0 p1 p2 p3 run realign ref_clk ref_clk div_clk vdd_next 0 divider\n"
                   "Vrealign  realign 0 0\n"
                   "Xdiv_load div_load div_clk vdd_next 0 sg13g2_inv_1",
    "dither_gate": "Xdith     osc f0 f1 f2 f3 f4 f5 frac0 frac1 frac2 frac3 0 run gate_f0 gate_f1 "
                   "gate_f2 gate_f3 gate_f4 gate_f5 dith_gate vdd_next 0 dither_gate\n"
                   "Xdith_pin dith_pin dith_gate vdd_next 0 sg13g2_inv_1",
    "clk_buf":     "Xbuf      osc clk_out vdd_next 0 clk_buf\n"
                   "Cphy      clk_out 0 200f",
}

FINE_PINS = [f"f{b}" for b in range(6)] + ["dith"]
COARSE_PINS = [f"c{b}" for b in range(4)]

# Bands run in decks of one restart each. The second band of a pair is
# entered by turning coarse bit 0 off with the ring running, the least kick
# of any coarse change: 2 ps, settled in 2 cycles (design note "Period kick
# after a coarse code change"). A change that turns a bit on settles for
# 16 ns or more, about what a restart costs, so no deck holds one. A deck's
# step is STEPS a period of its slower band, which the faster band reads
# about 0.12 ps longer for each ps that its own step would be finer. Bands 3
# to 0, whose steps lie 1.7 to 2.9 ps apart, and which set fmin and the least
# overlap, keep their own decks, and so do bands 15 and 14, as band 15's
# slow end is not measured before its deck (steps and the period's change
# from the CI run started 2026-12-23 07:08 UTC and DCO bench runs at typ and
# fast_wcs started 2026-12-23 11:14 UTC, schematic). With these decks every
# band end lay within 0.26 ps of the CI run's tables at typ and fast_wcs
# (runs started 2026-12-23 12:36 UTC, schematic).
BAND_DECKS = ((15,), (14,), (13, 12), (11, 10), (9, 8), (7, 6), (5, 4), (3,), (2,), (1,), (0,))


# ---- deck -------------------------------------------------------------------
DECK = """\
* dco tuning table, {corner}
{header}
* The operating point at ss, 1.14 V, -40 C finds no solution without a path
* from every node to ground; 1 Tohm leaks about 1 pA, far below any current here.
.option rshunt=1e12
{cells}
.include {stdcells}

* ---- supplies ---------------------------------------------------------------
Vdco      vdd_dco   0  {vdd}
Vlogic    vdd_logic 0  {vdd}
Vnext     vdd_next  0  {vdd}

* ---- static pins through a buffer's resistance -------------------------------
{static}

* ---- fine code and dither, then run and reference through kit buffers -------
{stepped}
Vrun      run_src     0  PWL(0 0 {run_rise:.4e} 0 {run_end:.4e} {vdd})
Vref      ref_clk_src 0  PULSE(0 {vdd} {ref_start:.4e} {edge:.3e} {edge:.3e} {ref_high:.4e} {ref_period:.4e})
{buffers}

* ---- device under test and its next stages ----------------------------------
Xdco      c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 dith run pd ref_clk osc rbn rbp vdd_dco 0 dco
{next_stages}

.control
set wr_vecnames
set wr_singlescale
tran {tmax:.4e} {tstop:.4e} 0 {tmax:.4e}
wrdata {name}.txt v(osc) v({ring}) v(ref_clk) v(run) v(div_clk) i(vdco)
.endc
.end
"""


def blocks_present(netlist):
    return {name for name in NEXT_STAGES
            if re.search(rf"^\s*\.subckt\s+{name}\s", netlist, re.IGNORECASE | re.MULTILINE)}


def next_stage_lines(netlist):
    lines = []
    present = blocks_present(netlist)
    for name, text in NEXT_STAGES.items():
        if name in present:
            lines.append(text)
        elif name in STAND_IN:
            lines.append(STAND_IN[name])
        else:
            raise spice.SpiceError(f"next stage {name} missing from the netlist")
    return "\n".join(lines)


def stand_ins():
    """Next stages that a kit gate stands in for, in the netlist signoff passes."""
    return sorted(set(STAND_IN) - blocks_present(spice.netlist_lines()))


def slot_times(guess, slots, first_skip, settles=None, periods=None):
    """Start of each slot and the end of the run; guess is the longest period.

    settles, when given, holds for each slot the time let pass after its
    start before NEXT_SKIP, after a coarse change; the first slot's is 0.
    periods, when given, holds the longest period expected in each slot,
    which then sets that slot's length in place of guess."""
    settles = list(settles or [0.0] * slots)
    periods = list(periods or [guess] * slots)
    if len(settles) != slots or len(periods) != slots:
        raise ValueError(f"{len(settles)} settles and {len(periods)} periods for {slots} slots")
    time_s = REF_RISE + LATENCY_ROOM + (first_skip + COUNT + 1) * periods[0]
    starts = [REF_RISE]
    for settle, period in zip(settles[1:], periods[1:]):
        starts.append(time_s)
        time_s += settle + (NEXT_SKIP + COUNT + 1.5) * period
    return starts, time_s


def pwl(levels, starts):
    points = [(0.0, levels[0])]
    for start, level, before in zip(starts[1:], levels[1:], levels[:-1]):
        points += [(start - CODE_EDGE, before), (start, level)]
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def coarse_codes(coarse, count):
    """Coarse code of each slot: one code for all, or one a slot."""
    codes = [coarse] * count if isinstance(coarse, (int, np.integer)) else list(coarse)
    if len(codes) != count:
        raise ValueError(f"{len(codes)} coarse codes for {count} slots")
    if any(not 0 <= c <= 15 for c in codes):
        raise ValueError(f"coarse code outside 0 to 15: {codes}")
    return codes


def coarse_settles(codes):
    """Time let pass at each slot after its coarse change; only bit 0
    turning off is settled with the ring running (BAND_DECKS)."""
    settles = [0.0]
    for before, after in zip(codes[:-1], codes[1:]):
        if before == after:
            settles.append(0.0)
        elif before == after | 1 and after % 2 == 0:
            settles.append(SETTLE_OFF)
        else:
            raise ValueError(f"coarse {before} to {after} is not bit 0 turning off")
    return settles


def build_deck(corner, name, coarse, slots, guess, first_skip, steps=None, periods=None):
    """One restart at a coarse code, then one slot for each (fine, dith).

    coarse is one code, or one a slot, where a change turns bit 0 off.
    steps, when given, sets the time step to that share of a period at
    F_TARGET, the step of the run that uses the periods; otherwise the
    step is guess / STEPS. periods, when given, sets each slot's length
    (slot_times)."""
    vdd = corner["vdd"]
    tmax = guess / STEPS if steps is None else 1 / (F_TARGET * steps)
    codes = coarse_codes(coarse, len(slots))
    starts, tstop = slot_times(guess, len(slots), first_skip, coarse_settles(codes), periods)

    static = {f"c{b}": (codes[0] >> b) & 1 for b in range(4)} if len(set(codes)) == 1 else {}
    static.update({f"p{b}": DIVIDE_P[b] for b in range(4)})
    static.update({f"frac{b}": 0 for b in range(4)})
    static["pd"] = 0
    static_lines = []
    for pin, bit in static.items():
        static_lines += [f"V{pin:<8} {pin}_src {'0':<4} {bit * vdd:.4g}",
                         f"R{pin:<8} {pin}_src {pin:<8} {CODE_SOURCE_OHMS:g}"]

    stepped = []
    if len(set(codes)) > 1:
        for bit, pin in enumerate(COARSE_PINS):
            levels = [((c >> bit) & 1) * vdd for c in codes]
            stepped += [f"V{pin:<8} {pin}_src {'0':<4} PWL({pwl(levels, starts)})",
                        f"R{pin:<8} {pin}_src {pin:<8} {CODE_SOURCE_OHMS:g}"]
    for pin in FINE_PINS:
        if pin == "dith":
            levels = [dith * vdd for _, dith in slots]
        else:
            bit = int(pin[1:])
            levels = [((fine >> bit) & 1) * vdd for fine, _ in slots]
        stepped += [f"V{pin:<8} {pin}_src {'0':<4} PWL({pwl(levels, starts)})",
                    f"R{pin:<8} {pin}_src {pin:<8} {CODE_SOURCE_OHMS:g}"]
    buffered = ["run", "ref_clk"]
    buffers = [f"Xb_{net:<8} {net:<8} {net}_src vdd_logic 0 sg13g2_buf_2" for net in buffered]

    netlist = spice.netlist_lines()
    deck = DECK.format(
        corner=corner["name"], header=spice.header_lines(), cells=netlist,
        stdcells=spice.stdcell_netlist(), vdd=vdd, static="\n".join(static_lines),
        stepped="\n".join(stepped), buffers="\n".join(buffers),
        run_rise=RUN_RISE, run_end=RUN_RISE + REF_EDGE,
        ref_start=REF_RISE - REF_EDGE / 2, edge=REF_EDGE,
        ref_high=REF_PERIOD / 2 - REF_EDGE, ref_period=REF_PERIOD,
        next_stages=next_stage_lines(netlist), tmax=tmax, tstop=tstop, name=name,
        ring=RING_NODE)
    return deck, starts, tstop


# ---- one run ----------------------------------------------------------------
class ShortSlot(spice.SpiceError):
    """A slot ended before it held the ring rises that it needs. period is
    the median period of the rises it did hold, None with fewer than two."""

    def __init__(self, message, period=None):
        super().__init__(message)
        self.period = period



def measure_slots(path, vdd, starts, tstop, first_skip, settles=None):
    """Period and dco power of each slot, and the restart latency.

    A slot's rises are counted from its start plus its settle, if any."""
    data = waves.read_wrdata(path)
    t = data["time"]
    osc = edges.crossings(t, data["v(osc)"], vdd / 2, rising=True)
    # A code change on a ring rise can kick ring2 back through vdd/2, and its
    # second crossing is no cycle (design note on the model bench's kicked
    # ring edge).
    ring = edges.rises(t, data[f"v({RING_NODE})"], vdd / 2, REARM * vdd)
    ref = edges.crossings(t, data["v(ref_clk)"], vdd / 2, rising=True)
    run = edges.crossings(t, data["v(run)"], vdd / 2, rising=True)
    if run.size == 0:
        raise spice.SpiceError(f"{path.name}: run never rose")
    released = ref[ref > run[0]]
    if released.size == 0:
        raise spice.SpiceError(f"{path.name}: no reference rise after run rose")
    release = released[0]
    started = osc[osc > release]
    if started.size == 0:
        raise spice.SpiceError(f"{path.name}: no osc rise after the release")
    cycles = ring[ring > release]

    results = []
    ends = list(starts[1:]) + [tstop]
    settles = list(settles or [0.0] * len(starts))
    for index, (start, end) in enumerate(zip(starts, ends)):
        inside = cycles[(cycles > start + settles[index]) & (cycles < end)]
        skip = first_skip if index == 0 else NEXT_SKIP
        span = inside[skip:skip + COUNT + 1]
        if span.size < COUNT + 1:
            held = cycles[(cycles > start) & (cycles < end)]
            period = float(np.median(np.diff(held))) if held.size >= 2 else None
            raise ShortSlot(f"{path.name}: slot {index} holds {inside.size} ring rises, "
                            f"{skip + COUNT + 1} needed", period)
        results.append({
            "period": (span[-1] - span[0]) / COUNT,
            "power": power.mean_power(t, data["i(vdco)"], vdd, span[0], span[-1]),
        })
    return results, started[0] - release


def divider_figures(path, vdd):
    """Median time from the osc rise that launches a div_clk rise to that
    rise, and div_clk's level, 0 or 1, from the operating point up to the
    rise of run, from one read of the run's waves."""
    name = pathlib.Path(path).name
    data = waves.read_wrdata(path)
    t = data["time"]
    osc = edges.crossings(t, data["v(osc)"], vdd / 2, rising=True)
    div = edges.crossings(t, data["v(div_clk)"], vdd / 2, rising=True)
    run = edges.crossings(t, data["v(run)"], vdd / 2, rising=True)
    if div.size < 2:
        raise spice.SpiceError(f"{name}: {div.size} div_clk rises, 2 needed")
    if run.size == 0:
        raise spice.SpiceError(f"{name}: run never rose")
    try:
        stopped = latency.stopped_level(t, data["v(div_clk)"], run[0], vdd)
    except ValueError as exc:
        raise spice.SpiceError(f"{name}: {exc}") from None
    return float(np.median(edges.lags(osc, div))), stopped


def simulate(corner, folder, name, coarse, slots, guess, first_skip=FIRST_SKIP, steps=None,
             periods=None):
    """Restart at one coarse code and step through (fine, dith) slots.

    coarse may also be one code a slot (build_deck). guess is the longest
    period expected in the run, in seconds, and steps the time steps a
    period at F_TARGET (build_deck). periods, when given, are the longest
    periods expected slot by slot, which set the slots' lengths, while guess
    still sets the step. Returns the slot figures and the restart latency."""
    lengths = None if periods is None else [p * GUESS_MARGIN for p in periods]
    deck, starts, tstop = build_deck(corner, name, coarse, slots, guess * GUESS_MARGIN,
                                     first_skip, steps, lengths)
    spice.run(deck, folder, name, timeout=3600)
    settles = coarse_settles(coarse_codes(coarse, len(slots)))
    return measure_slots(pathlib.Path(folder) / f"{name}.txt", corner["vdd"], starts, tstop,
                         first_skip, settles)


# ---- searches ---------------------------------------------------------------
def deck_slots(bands, extra):
    """Coarse and fine code of each slot of a band deck. The first band
    reads fine 0 then 63, the next one 63 then 0, so that only the coarse
    code changes between them; extra codes follow their band's ends."""
    codes = []
    for index, coarse in enumerate(bands):
        ends = (0, 63) if index % 2 == 0 else (63, 0)
        fines = list(ends) + [f for f in extra.get(coarse, ()) if f not in (0, 63)]
        codes += [(coarse, f) for f in fines]
    return codes


def slow_end_guess(period, above, coarse):
    """Slow end of band coarse from that of band above: the band's period
    goes about as 17 / (17 + coarse) (model bench, period_guess)."""
    return period * (17 + above) / (17 + coarse)


def slot_periods(codes, slow_end, above, ratio):
    """Longest period expected in each slot of a band deck, from the band
    above: its slow end and its fast end over its slow end. The ends of a
    band follow slow_end_guess and that ratio; any other code takes the
    band's slow end."""
    periods = []
    for coarse, fine in codes:
        slow = slow_end_guess(slow_end, above, coarse)
        periods.append(slow * ratio if fine == 0 else slow)
    return periods


def deck_run(corner, folder, bands, guess, extra, periods=None):
    """Dict (coarse, fine) -> figures of one band deck; periods(codes),
    when given, sets the slots' lengths (simulate)."""
    codes = deck_slots(bands, extra)
    name = "bands" + "_".join(map(str, bands)) if len(bands) > 1 else f"band{bands[0]}"
    slots, _ = simulate(corner, folder, name, [c for c, _ in codes], [(f, 0) for _, f in codes],
                        guess, periods=None if periods is None else periods(codes))
    return dict(zip(codes, slots))


def resized_guess(guess, short):
    """Guess for the next run of a deck whose slot was short: STEP_ROOM
    twice over the period its rises showed, which covers the band's fine
    span, or twice the guess where the slot held fewer than two rises;
    never shorter than STEP_ROOM over the guess."""
    if short.period is None:
        return 2 * guess
    return max(guess, short.period * STEP_ROOM) * STEP_ROOM


def sized_run(corner, folder, bands, guess, extra, foretold):
    """deck_run, run again with every slot resized from what the short run
    measured (resized_guess), RETRIES runs in all; a ring too slow for every
    one of them fails with its last slot's count."""
    periods = foretold
    for _ in range(RETRIES):
        try:
            return deck_run(corner, folder, bands, guess, extra, periods)
        except ShortSlot as short:
            last = short
            guess, periods = resized_guess(guess, short), None
    raise spice.SpiceError(f"bands {bands}: a slot stayed short over {RETRIES} runs sized from "
                           f"the rises measured ({last}); the ring is stopped or far slower than "
                           f"{guess * 1e12:.0f} ps")


def band_ends(corner, folder, extra=None, decks=BAND_DECKS):
    """Dict (coarse, fine) -> figures for both ends of each band of decks.

    The decks run from the top down. Each deck's guess, which sets its step,
    is STEP_ROOM over the slow end of the band above its slower band, the
    measured one when that band ran in the deck before, as when every band
    had its own deck; a band further down is foretold by slow_end_guess.
    Below the first deck each slot is as long as the period that the band
    above foretells (slot_periods). A run whose slot holds too few ring
    rises runs again with every slot sized from the rises it held
    (sized_run)."""
    folder = pathlib.Path(folder)
    extra = extra or {}
    measured = {}
    slow_end, above, ratio = TOP_GUESS * 1.2 / corner["vdd"], 15, None
    for bands in decks:
        slowest = min(bands)
        guess = (slow_end_guess(slow_end, above, slowest + 1) if slowest + 1 < above
                 else slow_end) * STEP_ROOM
        foretold = (None if ratio is None else
                    lambda codes, e=slow_end, a=above, r=ratio: slot_periods(codes, e, a, r))
        deck = sized_run(corner, folder, bands, guess, extra, foretold)
        measured.update(deck)
        slow_end, above = deck[(slowest, 63)]["period"], slowest
        ratio = deck[(slowest, 0)]["period"] / slow_end
    return measured


def range_figures(corner, folder):
    """Lowest and highest frequency and the least overlap at the bottom of
    the range from bands 15, 2, 1 and 0 alone: the reduced bench of the
    condition box and the mismatch runs. Each band has its own deck, run as
    band_ends runs it, so its ends match those of the whole bench."""
    measured = band_ends(corner, folder, decks=RANGE_DECKS)
    rows = [(c, f, r["period"]) for (c, f), r in measured.items()]
    return {"fmin_mhz": table.fmin_measured_hz(rows) * 1e-6,
            "fmax_mhz": table.fmax_measured_hz(rows) * 1e-6,
            "overlap_low_pct": table.least_overlap_pct(rows, LOW_PAIRS)}


def holds(rows, frequency):
    """True when some band spans the frequency."""
    return any(low <= frequency <= high for low, high in table.band_edges(rows).values())


def write_table(folder, rows):
    np.savetxt(pathlib.Path(folder) / "period_table.csv",
               [(c, f, p * 1e12) for c, f, p in sorted(rows)],
               fmt=["%d", "%d", "%.4f"], delimiter=",", header="c,f,period_ps", comments="")


def target_band(rows, period):
    """Band whose middle frequency lies nearest 1 / period."""
    edges_hz = table.band_edges(rows)
    inside = {c: e for c, e in edges_hz.items() if e[0] <= 1 / period <= e[1]}
    if not inside:
        raise spice.SpiceError(f"{1e-6 / period:.1f} MHz lies in no band")
    return min(inside, key=lambda c: abs((inside[c][0] + inside[c][1]) / 2 - 1 / period))


def lock_code(corner, folder, period):
    """Coarse band and integral code (fine * 16 + fraction) for one period.

    The band is the one whose middle lies nearest the target, and the
    fraction is read off the step between the two fine codes either side."""
    folder = pathlib.Path(folder)
    measured = band_ends(corner, folder)
    rows = [(c, f, r["period"]) for (c, f), r in measured.items()]
    coarse = target_band(rows, period)
    low, high = measured[(coarse, 63)]["period"], measured[(coarse, 0)]["period"]
    fine = int(np.clip(np.floor(63 * (period - high) / (low - high)), 0, 62))

    for attempt in range(4):
        codes = [f for f in range(fine - 2, fine + 4) if 0 <= f <= 63]
        slots, _ = simulate(corner, folder, f"lock{attempt}", coarse, [(f, 0) for f in codes],
                            low)
        times = np.array([s["period"] for s in slots])
        below = [f for f, p in zip(codes, times) if p <= period]
        above = [f for f, p in zip(codes, times) if p > period]
        if below and above and max(below) + 1 == min(above):
            k = max(below)
            t0, t1 = times[codes.index(k)], times[codes.index(k + 1)]
            frac = int(np.clip(np.round(16 * (period - t0) / (t1 - t0)), 0, 15))
            return coarse, 16 * k + frac
        fine = int(np.clip(fine + (3 if not above else -3), 0, 62))
    raise spice.SpiceError(f"no fine code brackets {period * 1e12:.1f} ps in band {coarse}")


# ---- figures ----------------------------------------------------------------
def ends_code(fast, slow, period):
    """Fine code nearest period and its period, taken linear in the fine code
    between the band's ends, fine 0 at fast and 63 at slow. Example: ends
    of 1200 and 1326 ps put 1250 ps at fine 25."""
    if not 0 < fast < slow:
        raise ValueError(f"band ends {fast} and {slow} s are not a fast and a slow end")
    fine = int(np.clip(np.round(63 * (period - fast) / (slow - fast)), 0, 63))
    return fine, fast + (slow - fast) * fine / 63


def _pushing_inputs(lowered, raised, step):
    if step <= 0 or lowered <= 0 or raised <= 0:
        raise ValueError(f"pushing needs positive periods and step, not {lowered}, {raised}, {step}")


def pushing_ps_per_mv(lowered, raised, step):
    """Period change per mV of supply, in ps, from the periods with the supply
    lower and higher by step volts; positive where the ring slows with supply."""
    _pushing_inputs(lowered, raised, step)
    return (raised - lowered) * 1e12 / (2 * step * 1e3)


def pushing_hz_per_10mv(lowered, raised, step):
    """Frequency change for 10 mV of supply, from the same two periods."""
    _pushing_inputs(lowered, raised, step)
    return (1 / raised - 1 / lowered) * 0.01 / (2 * step)


def plot(path, rows, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=90)
    data = np.asarray(rows)
    for coarse in range(16):
        band = data[data[:, 0] == coarse]
        band = band[np.argsort(band[:, 1])]
        axes.plot(band[:, 1], 1e-6 / band[:, 2], marker=".", linewidth=1, markersize=3)
    axes.axhline(F_TARGET * 1e-6, color="gray", linewidth=0.6, linestyle="--")
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"DCO tuning, 16 coarse bands, {corner['name']} corner, schematic",
                   fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def pushing(corner, folder, coarse, fine, period):
    """Periods of one code with every supply PUSH_STEP lower and higher, each
    after its own restart; period is the one expected at the corner's supply."""
    pushed = []
    for sign, name in ((-1, "pushing_low"), (1, "pushing_high")):
        moved = dict(corner, vdd=corner["vdd"] + sign * PUSH_STEP)
        (slot,), _ = simulate(moved, folder, name, coarse, [(fine, 0)], period * 1.05,
                              SWEEP_SKIP)
        pushed.append(slot["period"])
    return pushed


def main():
    spice.yield_to_loop()
    corner = spice.corner()
    folder = spice.run_dir()
    plotting = os.environ.get("DCO_PLOT")
    tabling = bool(os.environ.get(TABLE_RUNS) or plotting)
    for name in stand_ins():
        print(f"note: {name} is not in blocks/, a kit gate stands in for its osc load")

    # reduced deck: only the bands that set the range
    if os.environ.get("DCO_RANGE_ONLY"):
        bands = [b for deck in RANGE_DECKS for b in deck]
        print(f"note: bands {', '.join(map(str, bands))} only, seed {corner['seed'] or 'none'}")
        for name, value in range_figures(corner, folder).items():
            print(f"{name} = {value:.2f}")
        return

    # both ends of every band, and for the table the fixed code
    extra = {FIXED_CODE[0]: (FIXED_CODE[1],)} if tabling else {}
    if plotting:
        extra = {c: PLOT_CODES + extra.get(c, ()) for c in range(16)}
    measured = band_ends(corner, folder, extra=extra)
    rows = [(c, f, r["period"]) for (c, f), r in measured.items()]

    # range figures first, so that a corner without 800 MHz still has them
    print(f"note: {spice.header_lines().splitlines()[0].lstrip('* ')}")
    print(f"corner_vdd_v = {corner['vdd']:.3f}")
    print(f"corner_temp_c = {corner['temp']:.1f}")
    print(f"fmin_mhz = {table.fmin_hz(rows) * 1e-6:.2f}")
    print(f"fmax_mhz = {table.fmax_hz(rows) * 1e-6:.2f}")
    print(f"overlap_min_pct = {table.overlap_min_pct(rows):.2f}")
    if tabling:
        print(f"f_fixed_mhz = {1e-6 / measured[FIXED_CODE]['period']:.2f}")
    if BANDS_ONLY in sys.argv[1:]:
        write_table(folder, rows)
        print("note: band ends only; the fine sweep, dither, restart, power and pushing runs "
              "were left out")
        return
    if not holds(rows, F_TARGET):
        write_table(folder, rows)
        print(f"note: {F_TARGET * 1e-6:.0f} MHz lies in no band, so no figure at that "
              f"frequency is printed")
        return

    # supply pushing at the code nearest 800 MHz, which the band's ends give
    # closely enough for a change per millivolt
    coarse = target_band(rows, 1 / F_TARGET)
    push_fine, push_period = ends_code(measured[(coarse, 0)]["period"],
                                       measured[(coarse, 63)]["period"], 1 / F_TARGET)
    lowered, raised = pushing(corner, folder, coarse, push_fine, push_period)
    print(f"coarse_800 = {coarse}")
    print(f"note: pushing runs at coarse {coarse}, fine {push_fine}, the code nearest "
          f"{F_TARGET * 1e-6:.0f} MHz taken linear in the fine code between the band's ends")
    print(f"# pushing runs: period {lowered * 1e12:.2f} ps at {-PUSH_STEP * 1e3:.0f} mV, "
          f"{raised * 1e12:.2f} ps at +{PUSH_STEP * 1e3:.0f} mV")
    print(f"pushing_ps_per_mv = {pushing_ps_per_mv(lowered, raised, PUSH_STEP):.3f}")
    print(f"pushing_mhz_per_10mv = {pushing_hz_per_10mv(lowered, raised, PUSH_STEP) * 1e-6:.2f}")
    if not tabling:
        write_table(folder, rows)
        print(f"note: band ends and pushing only; the fine sweep, dither, restart and power runs "
              f"of the tuning table run with {TABLE_RUNS} set (make dco)")
        return

    # every fine code of the band holding 800 MHz in one run
    slots, _ = simulate(corner, folder, "fine", coarse, [(f, 0) for f in range(64)],
                        measured[(coarse, 63)]["period"], SWEEP_SKIP)
    band = np.array([s["period"] for s in slots])
    measured.update({(coarse, f): s for f, s in enumerate(slots)})
    rows = [(c, f, r["period"]) for (c, f), r in measured.items()]

    # dither cell, restart and power at the code nearest 800 MHz
    nearest = int(np.argmin(np.abs(band - 1 / F_TARGET)))
    (plain, dithered), latency = simulate(corner, folder, "dither", coarse,
                                          [(nearest, 0), (nearest, 1)], band[nearest],
                                          SWEEP_SKIP)
    below, above = max(nearest - 1, 0), min(nearest + 1, 63)
    local_lsb = (band[above] - band[below]) / (above - below)

    write_table(folder, rows)
    if plotting:
        plot(plotting, rows, corner)

    print(f"fine_800 = {nearest}")
    print(f"fine_step_ps = {table.fine_step_s(rows, F_TARGET) * 1e12:.3f}")
    print(f"fine_dnl_lsb = {table.fine_dnl_lsb(rows, coarse):.3f}")
    print(f"dither_step_lsb = {(dithered['period'] - plain['period']) / local_lsb:.3f}")
    print(f"restart_latency_ps = {latency * 1e12:.1f}")
    print(f"power_mw = {plain['power'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError, OSError) as exc:
        print(f"dco bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_processor_time("dco")
