# ----------------------------------------------------------------------------
# loop.py    closed-loop bench in the two-run form
# ----------------------------------------------------------------------------
"""Loop bench at one corner: settling run and transistor run.

The 56-cycle transistor loop takes longer than 30 minutes a corner on one
thread (timed run in the design notes), so the bench runs the specification's
two-run form. The settling run closes the loop on the behavioural DCO and
divider, fitted at this corner, with the transistor receiver and detector,
once from codes two fine steps slow and once from codes two fine steps fast,
both with the divided edge 312 ps late (the second is review case C1).
The transistor run holds every block on transistors for 2 + 16 reference
cycles started in lock. The step run starts from the same codes, logic and
start run, takes a reference phase step, and the model runs from the same
codes, gears and phase for step_error_pct. Every period that sets a code or
fits the behavioural blocks or the model is read at the transistor run's
step. The band search's probes run at a coarser step, and again at the run's
step wherever the coarser one could change the band they pick.
Every printed figure names its run by its prefix or a comment.
"""

import os
import pathlib
import resource
import subprocess
import sys
import time
from concurrent.futures import Future, ThreadPoolExecutor, wait

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import dco as dco_bench                        # noqa: E402
from benches import loop_behav                              # noqa: E402
from benches import model as model_bench                    # noqa: E402
from benches import spice                                   # noqa: E402
from measure import correction, edges, jitter, phase, power, restart, table, waves  # noqa: E402
from measure import model_files, step_response              # noqa: E402
from model import run_model                                 # noqa: E402

# ---- loop settings ----------------------------------------------------------
T_REF           = 25e-9         # 40 MHz reference
NDIV            = 20            # 800 MHz
PERIOD          = T_REF / NDIV
SETTLE_CYCLES   = 56            # compared cycles of the settling run
RESTART_WINDOWS = 2             # transistor run windows left out of its jitter span
JITTER_CYCLES   = 16            # last cycles of the cycle-to-cycle figure
LOCKED_CYCLES   = RESTART_WINDOWS + JITTER_CYCLES
PHASE_START     = 312e-12       # divided edge late at the first comparison
CODE_OFFSET     = 32            # two fine steps slow, in integral LSB
WORST_OFFSET    = -32           # two fine steps fast, worst with a late edge (review C1)
REF_EDGE        = 200e-12       # source 10-90 % edge
SETUP_PERIOD    = 5e-9          # reference period while the ring is stopped
SETTLE_RELEASE  = 2             # settling run: run rises at the second fall
STEPS           = 200           # time steps a DCO cycle, as for jitter
FINE_SEARCH     = 56            # fine code of the coarse search (design review R3)
FIRST_PROBES    = (4, 10)       # CI lock bands, typ and slow
SEARCH_STEPS    = 50            # time steps a DCO cycle of a band search probe
SEARCH_MARGIN   = 0.01          # probes this near PERIOD are read again at STEPS
LOCAL_CODES     = 3             # fine codes measured either side of the lock code
SHORT_GUESS     = 1.5 * PERIOD  # longest period of a search run near the lock band
LONG_GUESS      = 2.6e-9        # the same for band 0 at 1.2 V

# The first probes are the lock bands of the CI run started 2026-12-23
# 07:08 UTC (4 at typ and fast, 10 at slow), so that at those corners one
# of them is among the two probes that fix the answer.
# A probe only tells whether its band is slower than PERIOD at fine 56 and
# puts no period in any table, so it runs at 50 steps a cycle, about a
# quarter of the work. A period reads about 0.17 % long there, so a probe
# within 1 % of PERIOD is read again at the run's step, and the search finds
# the band that a search at that step finds.

# ngspice runs at once, one thread each. LOOP_TRANSISTOR=0 leaves the
# transistor run out of a partial run, which then fails.
WORKERS         = int(os.environ.get("LOOP_WORKERS", "2"))
TRANSISTOR_RUN  = os.environ.get("LOOP_TRANSISTOR", "1") != "0"

# ---- narrow gear preset -----------------------------------------------------
# The logic enters its narrow gear on the lock flag, which needs two blocks of
# 16 windows, longer than the run. The transistor run therefore presets every
# gear to the narrow values (Kp 1, Ki 1) and the tracking gear to M = 2. M is 1
# in acquisition and the intermediate gear, which are left at the first sign
# change and the next repeated decision.
NARROW_ACQUIRE      = 0x0041    # Kp 1, Ki 1
NARROW_LEAVE        = 0x0121    # run 1, window 2, one change
NARROW_INTERMEDIATE = 0x0041    # Kp 1, Ki 1, length 0
NARROW_TRACK        = 0x0141    # Kp 1, Ki 1, M = 2
LOCKED_WRITES       = 6         # gear, code and control writes before the release

# ---- correction sign --------------------------------------------------------
# A decision is judged only where the phase error exceeds the detector's
# offset budget and the window time moves by more than an unchanged code can
# move it: one dither pulse from the count, and up to one more split between
# the ends of the two windows. With Kp 1 and M = 2 one decision moves the
# window by 2.3 or 4.5 ps on average against a dither step of about 1.8 ps,
# so only some decisions are judged.
ERROR_FLOOR     = 3e-12         # detector offset budget (architecture, section 2)
CHANGE_FLOOR    = 2.0           # window change judged, in fine or dither steps
CODE_LATENCY    = 3 * PERIOD    # ref_clk fall to the bank change, at the third osc rise after load

COSIM_TOP = "fretick_cosim"
RTL = ["rtl/fretick_loop_filter.sv", "rtl/fretick_gears.sv", "rtl/fretick_regs.sv",
       "rtl/fretick_sequencer.sv", "rtl/fretick_lock_detect.sv", "rtl/fretick_div_counter.sv",
       "rtl/fretick_logic.sv", "benches/loop_cosim.sv"]

# dout bits, most significant first as d_cosim lists them
OUTPUTS = (["run", "pd", "load"] + [f"p{b}" for b in (3, 2, 1, 0)]
           + [f"frac{b}" for b in (3, 2, 1, 0)] + [f"fine_in{b}" for b in (5, 4, 3, 2, 1, 0)]
           + [f"c{b}" for b in (3, 2, 1, 0)])


# ---- codes at this corner ---------------------------------------------------
# Every run here reads periods at the transistor run's step (STEPS a PERIOD),
# because a coarser step reads a ring's period about 2 ps longer (review L3).
def simulate(corner, folder, name, coarse, slots, *arguments, steps=STEPS):
    """dco_bench.simulate at the run's step or at steps, from a short guess of
    the longest period, and again from a long one when a slot held too few
    rises."""
    for guess in (SHORT_GUESS, LONG_GUESS * 1.2 / corner["vdd"]):
        try:
            return dco_bench.simulate(corner, folder, name, coarse, slots, guess, *arguments,
                                      steps=steps)
        except dco_bench.ShortSlot:
            if guess != SHORT_GUESS:
                raise
    raise spice.SpiceError("no guess left")


def band_period(corner, folder, coarse, fine):
    """Period of a band search probe, read at SEARCH_STEPS, and read again at
    the run's step where it lies within SEARCH_MARGIN of PERIOD."""
    slots, _ = simulate(corner, folder, f"search_{coarse}_{fine}_{SEARCH_STEPS}", coarse,
                        [(fine, 0)], steps=SEARCH_STEPS)
    period = slots[0]["period"]
    if abs(period - PERIOD) < SEARCH_MARGIN * PERIOD:
        slots, _ = simulate(corner, folder, f"search_{coarse}_{fine}", coarse, [(fine, 0)])
        period = slots[0]["period"]
    return period


def band_estimate(periods, low, high):
    """Band estimated as the answer in low..high from the probed periods at
    fine FINE_SEARCH, band -> period.

    The inverse period is taken linear in the coarse code, the period going
    as 1 / (base + coarse), through the slower probe nearest below PERIOD and
    the faster one nearest above it, or through the two probes nearest it
    on one side. Example: 1271.4 ps at band 4 and 956.7 ps at band 11 give
    band 4.37, so band 4."""
    slower = sorted(b for b, p in periods.items() if p >= PERIOD)
    faster = sorted(b for b, p in periods.items() if p < PERIOD)
    if len(periods) < 2:
        raise ValueError(f"{len(periods)} probed band, 2 needed for an estimate")
    if slower and faster:
        first, second = slower[-1], faster[0]
    elif slower:
        first, second = slower[-2], slower[-1]
    else:
        first, second = faster[0], faster[1]
    rate = (1 / periods[second] - 1 / periods[first]) / (second - first)
    if not rate > 0:
        raise ValueError(f"periods {periods[first]:.4e} and {periods[second]:.4e} s at bands "
                         f"{first} and {second} do not fall with the code")
    band = first + (1 / PERIOD - 1 / periods[first]) / rate
    return int(np.clip(np.floor(band), low, high))


def search_next(low, high, estimate):
    """Bands to probe next: the estimate and the band above it, where the
    probes so far leave them open. A probe at m tells whether the answer is
    m or above."""
    if not low <= estimate <= high or low >= high:
        raise ValueError(f"estimate {estimate} outside {low} to {high}, or nothing left")
    return [b for b in (estimate, estimate + 1) if low < b <= high]


def search_narrow(low, high, slower):
    """The candidates left after one round; slower maps each probed band to
    whether its period at fine FINE_SEARCH is at least PERIOD. A faster
    band below a slower one contradicts the bands' order and fails."""
    probes = sorted(slower)
    if not probes or probes[0] <= low or probes[-1] > high:
        raise ValueError(f"probes {probes} outside {low + 1} to {high}")
    flags = [slower[b] for b in probes]
    if flags != sorted(flags, reverse=True):
        raise ValueError(f"band order broken at probes {probes}: slower {flags}")
    for band in reversed(probes):
        if slower[band]:
            low = band
            break
    for band in probes:
        if not slower[band]:
            high = band - 1
            break
    return low, high


def band_ends(corner, folder, coarse):
    """Periods of fine 0 and 63 of one band, and the restart latency."""
    ends, latency = simulate(corner, folder, f"ends_{coarse}", coarse, [(0, 0), (63, 0)])
    return ends[0]["period"], ends[1]["period"], latency


def lock_band(corner, folder, pool):
    """Fastest band still slower than PERIOD at fine 56, and its two ends.

    The first round probes FIRST_PROBES, two at once through pool. Each
    later round probes the estimated band and the band above it, where still
    open, so that the answer has a slower probe at it and a faster one above
    it; a round with one probe runs the ends of the estimated band beside
    it, which serve when that band is the answer. Returns a dict: the coarse
    code, the periods of fine 0 and 63, the fine code estimated between them
    and the restart latency."""
    low, high, periods, ahead = 0, 15, {}, {}
    probes = list(FIRST_PROBES)
    while True:
        found = list(pool.map(lambda band: band_period(corner, folder, band, FINE_SEARCH),
                              probes))
        periods.update(zip(probes, found))
        low, high = search_narrow(low, high,
                                  {band: period >= PERIOD for band, period in zip(probes, found)})
        if low == high:
            break
        estimate = band_estimate(periods, low, high)
        probes = search_next(low, high, estimate)
        if len(probes) == 1 and estimate not in ahead:
            ahead[estimate] = pool.submit(band_ends, corner, folder, estimate)
    coarse = low

    if coarse in ahead:
        fast, slow, latency = ahead[coarse].result()
    else:
        fast, slow, latency = band_ends(corner, folder, coarse)
    wait(list(ahead.values()))
    if not fast <= PERIOD <= slow:
        raise spice.SpiceError(f"band {coarse} spans {fast * 1e12:.1f} to {slow * 1e12:.1f} ps, "
                               f"not {PERIOD * 1e12:.1f} ps")
    return {"coarse": coarse, "fast": fast, "slow": slow, "latency": latency,
            "estimate": int(round(63 * (PERIOD - fast) / (slow - fast)))}


def lock_code(corner, folder, band):
    """Local table around the estimated code of the band, and the lock code.

    Returns a dict: the coarse code, the integral code of PERIOD, the rows
    (coarse, fine, period_s), the fine step, the dither step as a share of
    it, the restart latency, the divider's delay from osc to div_clk and
    its level while run is low."""
    coarse, fast, slow, estimate = band["coarse"], band["fast"], band["slow"], band["estimate"]
    fines = [f for f in range(estimate - LOCAL_CODES, estimate + LOCAL_CODES + 3) if 0 <= f <= 63]
    # the dither slot follows the plain slot of the same code, so that the
    # code it starts from is settled
    middle = len(fines) // 2
    slots = ([(f, 0) for f in fines[:middle + 1]] + [(fines[middle], 1)]
             + [(f, 0) for f in fines[middle + 1:]])
    local, _ = dco_bench.simulate(corner, folder, f"local_{coarse}", coarse, slots, slow,
                                  dco_bench.SWEEP_SKIP, steps=STEPS)
    delay, stopped = dco_bench.divider_figures(pathlib.Path(folder) / f"local_{coarse}.txt",
                                               corner["vdd"])
    dithered = local.pop(middle + 1)["period"]
    periods = np.array([s["period"] for s in local])

    below = [k for k, p in enumerate(periods) if p <= PERIOD]
    if not below or below[-1] + 1 >= len(fines):
        raise spice.SpiceError(f"codes {fines[0]} to {fines[-1]} of band {coarse} "
                               f"do not bracket {PERIOD * 1e12:.1f} ps")
    step = np.polyfit(fines, periods, 1)[0]
    dither = (dithered - periods[middle]) / step
    icode = table.integral_code(fines, periods, dither, PERIOD)
    rows = [(coarse, 0, fast), (coarse, 63, slow)]
    rows += [(coarse, f, p) for f, p in zip(fines, periods)]
    return {"coarse": coarse, "icode": icode, "rows": sorted(set(rows)), "step": step,
            "dither": dither, "latency": band["latency"], "delay": delay, "stopped": stopped}


def step_halving(corner, folder, coarse, fine, guess):
    """Period of one code at the run's step less that at half the step, magnitude.

    guess is the longest period expected, as for dco_bench.simulate. Both
    runs read the same cycles after the restart, so the ring's settling after
    it drops out of the difference."""
    periods = []
    for steps in (STEPS, 2 * STEPS):
        slots, _ = dco_bench.simulate(corner, folder, f"halving_{steps}", coarse, [(fine, 0)],
                                      guess, steps=steps)
        periods.append(slots[0]["period"])
    return abs(periods[0] - periods[1])


# ---- reference --------------------------------------------------------------
def setup_rises(release):
    """Fast edges while the ring is stopped; the release edge comes last."""
    return [2 * REF_EDGE + k * SETUP_PERIOD for k in range(release + 1)]


# ---- transistor deck --------------------------------------------------------
DECK = """\
* fretick transistor loop, {corner}
{header}
{cells}
.include {stdcells}

* ---- supplies ---------------------------------------------------------------
Vana      vdda     0        {vdd}
Vdig      vddd     0        {vdd}

* ---- reference through pad -------------------------------------------------
Vref      ref_src  0        PWL({ref_pwl})
Xsource   ref_src  ref_pad  0    rsil      w=2u     l=13.15u    $ 50 ohm
Xpad      ref_pad  0             cap_cmim  w=25.8u  l=25.8u     $ 1 pF

* ---- analog blocks ----------------------------------------------------------
Xrx       ref_pad  ref_clk  vdda 0 ref_rx
Xpd       ref_late div_clk  late vdda 0 bbpd
Xdco      c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 dith run pd ref_clk osc rbn rbp vdda 0 dco
Xdith     osc fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5 frac0 frac1 frac2 frac3 load run
+         f0 f1 f2 f3 f4 f5 dith vdda 0 dither_gate
Xdiv      osc p0 p1 p2 p3 run realign ref_clk ref_late div_clk vdda 0 divider
Xrep      ref_clk c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 pd rbn rbp ref_late vdda 0 restart_replica
* realign is not among the co-simulated outputs, and no freeze is run here
Xrealign  realign  0 vddd 0 sg13g2_buf_2
Xbuf      osc clk_out vdda 0 clk_buf
Cphy      clk_out  0        200f

* ---- logic ------------------------------------------------------------------
* One threshold for both directions, because an input between in_low and
* in_high reads as unknown.
Asense    [ref_clk late] [ref_d late_d] sense
.model sense adc_bridge(in_low={threshold} in_high={threshold} rise_delay=1e-12 fall_delay=1e-12)
Alogic    [late_d ref_d] [{digital}] logic
.model logic d_cosim(simulation="ivlng" sim_args=["{vvp}"])
Adrive    [{digital}] [{logic_nets}] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
{buffers}

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
save v(ref_clk) v(ref_late) v(div_clk) v(clk_out) v(dith) v(run) v(late) v(f0) i(vana)
tran {tstep} {tstop} 0 {tmax}
wrdata {waves} v(ref_clk) v(ref_late) v(div_clk) v(clk_out) v(dith) v(run) v(late) v(f0) i(vana)
rusage totiter traniter tranpoints
.endc
.end
"""


def compile_logic(folder, coarse, icode):
    """Logic started in lock, with every gear preset to the narrow values."""
    rtl = [str(spice.ROOT / path) for path in RTL]
    vvp = folder / "logic.vvp"
    settings = {"COARSE": coarse, "ICODE": icode, "NDIV": NDIV, "ACQUIRE": NARROW_ACQUIRE,
                "LEAVE": NARROW_LEAVE, "INTERMEDIATE": NARROW_INTERMEDIATE,
                "TRACK": NARROW_TRACK}
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", COSIM_TOP]
    command += [f"-P{COSIM_TOP}.{name}={value}" for name, value in settings.items()]
    proc = subprocess.run(command + rtl, capture_output=True, text=True)
    if proc.returncode != 0:
        raise spice.SpiceError("iverilog failed:\n" + proc.stdout + proc.stderr)
    return vvp


def transistor_run(corner, folder, vvp, rises, tstop, name, deck=DECK):
    """The loop deck at the run's step; deck is DECK or a copy of it with
    other supplies and probes (benches/power_split.py)."""
    vdd = corner["vdd"]
    step = PERIOD / STEPS
    deck = deck.format(
        corner=corner["name"], header=spice.header_lines(), cells=spice.netlist_lines(),
        stdcells=spice.stdcell_netlist(), vdd=vdd, threshold=vdd / 2,
        ref_pwl=loop_behav.reference_pwl(rises, vdd), vvp=vvp,
        digital=" ".join(f"d_{net}" for net in OUTPUTS),
        logic_nets=" ".join(f"l_{net}" for net in OUTPUTS),
        buffers="\n".join(f"Xb_{net:<6} {net:<6} l_{net:<6} vddd 0 sg13g2_buf_2"
                          for net in OUTPUTS),
        tstep=f"{step:.4e}", tstop=f"{tstop:.6e}", tmax=f"{step:.4e}", waves=f"{name}.txt")
    wall = time.time()
    log = spice.run(deck, folder, name, timeout=3 * 3600)
    data = waves.read_wrdata(folder / f"{name}.txt")
    keep = np.append(np.diff(data["time"]) > 0, True)
    return {key: vector[keep] for key, vector in data.items()}, log, time.time() - wall


# ---- transistor run from the lock codes -------------------------------------
def locked_start(corner, folder, vvp):
    """Open-loop start: setup edges, the first ref_clk edge after the release,
    the replica's delay and the source time of the first compared edge, which
    puts the ref_late rise on the first divided edge."""
    vdd = corner["vdd"]
    setup = setup_rises(LOCKED_WRITES)
    rises = setup + [setup[-1] + T_REF]
    data, _, wall = transistor_run(corner, folder, vvp, rises, setup[-1] + 1.3 * T_REF, "start")
    release, clock, divided = loop_behav.start_edges(data, vdd, rises)
    # the replica's delay at the rise after the release, after a full cycle
    clocks = loop_behav.rising(data, "ref_clk", vdd)
    replica = restart.replica_delay(clocks[clocks < clock + 1.5 * T_REF],
                                    loop_behav.rising(data, "ref_late", vdd), T_REF / 4)
    return {"setup": setup, "clock": clock, "replica": replica,
            "compare": divided - (clock - release) - replica, "wall": wall}


def locked_rises(start, cycles, step_cycle=None, phase_step=0.0):
    """Reference rises at the source: the setup edges, then the compared edges.

    From compared cycle step_cycle on, the reference comes phase_step later,
    for a phase-step response from the same lock codes."""
    compared = [start["compare"] + k * T_REF for k in range(cycles)]
    if step_cycle is not None:
        compared = compared[:step_cycle] + [t + phase_step for t in compared[step_cycle:]]
    return start["setup"] + compared


def locked_edges(data, vdd, start, cycles):
    """Compared ref_late rises, phase errors, ref_clk falls and clk_out rises."""
    ref = loop_behav.rising(data, "ref_late", vdd)
    ref = ref[ref > start["clock"] + T_REF / 4]
    errors, matched = phase.phase_errors(ref, loop_behav.rising(data, "div_clk", vdd), T_REF)
    if len(errors) < cycles:
        raise spice.SpiceError(f"transistor run: {len(errors)} of {cycles} cycles compared")
    falls = edges.crossings(data["time"], data["v(ref_clk)"], vdd / 2, rising=False)
    return {"errors": errors, "matched": matched, "falls": falls,
            "clk": loop_behav.rising(data, "clk_out", vdd),
            "div": loop_behav.rising(data, "div_clk", vdd)}


def divided_counts(found):
    """clk_out rises in each window between compared divided edges."""
    div, clk = found["div"], found["clk"]
    div = div[div > found["matched"][0] - T_REF / 2]
    counts = [np.count_nonzero((clk > a) & (clk <= b)) for a, b in zip(div[:-1], div[1:])]
    if len(counts) < LOCKED_CYCLES - 1:
        raise spice.SpiceError(f"transistor run: {len(counts)} divided windows, "
                               f"{LOCKED_CYCLES - 1} needed")
    return np.array(counts)


def correction_check(found, step, dither):
    """Judged and wrong-sign corrections of the decisions in the jitter span.

    Decision k at compared rise k moves the codes at the next fall. Its
    windows start CODE_LATENCY after the fall before that rise and after the
    fall that follows it, so each holds one code. The window after each of
    the last two decisions would run past the end of the run, so they are
    left out."""
    matched, falls, errors = found["matched"], found["falls"], found["errors"]
    decisions = range(RESTART_WINDOWS, len(matched) - 2)
    after = [falls[falls > matched[k]][0] for k in decisions]
    before = [falls[falls < matched[k]][-1] for k in decisions]
    times = correction.window_durations(found["clk"], np.array(before + after) + CODE_LATENCY,
                                        NDIV)
    quantum = max(abs(step), abs(dither * step))
    count = len(decisions)
    judged, wrong = correction.correction_signs(errors[list(decisions)], times[:count],
                                                times[count:], ERROR_FLOOR,
                                                CHANGE_FLOOR * quantum)
    changes = times[count:] - times[:count]
    return judged, wrong, count, list(zip(decisions, errors[list(decisions)], changes))


def locked_run(corner, folder, codes, shared=None):
    """All blocks on transistors, 2 + 16 reference cycles from the lock code.

    The phase-step run from the same codes reuses vvp and start, which are
    handed to it through the future shared."""
    vdd = corner["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    shared = shared or Future()
    try:
        vvp = compile_logic(folder, codes["coarse"], codes["icode"])
        start = locked_start(corner, folder / "start", vvp)
    except BaseException as exc:
        shared.set_exception(exc)
        raise
    shared.set_result((vvp, start))

    rises = locked_rises(start, LOCKED_CYCLES)
    data, log, wall = transistor_run(corner, folder, vvp, rises, rises[-1] + 2e-9, "locked")
    found = locked_edges(data, vdd, start, LOCKED_CYCLES)
    errors, matched = found["errors"], found["matched"]
    np.savetxt(folder / "locked_phase_error.txt", np.column_stack([matched, errors]),
               header="reference_edge_s phase_error_s")

    counts = divided_counts(found)
    judged, wrong, decided, record = correction_check(found, codes["step"], codes["dither"])
    lines = [f"# transistor run, decision {cycle + 1:2d}  error_ps {error * 1e12:7.2f}  "
             f"window_change_ps {change * 1e12:7.2f}" for cycle, error, change in record]

    # The ring's restart settles within about two windows, which a started
    # run would not see, so jitter and power are taken after them.
    span_from, span_to = matched[RESTART_WINDOWS], matched[-1]
    dither = loop_behav.rising(data, "dith", vdd)
    return {
        "locked_max_error_ps": np.max(np.abs(errors)) * 1e12,
        "locked_max_mean4_ps": np.max(np.abs(np.convolve(errors, np.ones(4) / 4, "valid"))) * 1e12,
        "locked_count_min": int(counts.min()),
        "locked_count_max": int(counts.max()),
        "locked_count_off_windows": int(np.count_nonzero(counts != NDIV)),
        "locked_decisions": decided,
        "locked_judged_signs": judged,
        "locked_wrong_signs": wrong,
        "cc_jitter_pp_ps": jitter.cc_jitter_pp(found["clk"], span_from, span_to) * 1e12,
        "power_mw": power.mean_power(data["time"], data["i(vana)"], vdd, span_from,
                                     span_to) * 1e3,
        "locked_dither_pulses": np.count_nonzero((dither > span_from) & (dither < span_to)),
        "locked_replica_delay_ps": start["replica"] * 1e12,
        "locked_start_wall_s": start["wall"],
        "locked_wall_s": wall,
    }, lines


# ---- step run: model agreement ----------------------------------------------
# The step run starts from the transistor run's codes, logic and start run,
# at its step, and runs after the settling runs beside it (design note "Step
# run at 50 steps ran off its codes"). The first comparison sees the divided
# edge late by STEP_START, so that the decision before the step reads late in
# both runs whatever the detector's offset, and the reference comes
# PHASE_STEP late from compared rise STEP_CYCLE. The step comes within the
# restart windows, because a later step lengthens the bench's wall time.
STEP_START   = 10e-12        # divided edge late at the first comparison
PHASE_STEP   = 40e-12        # reference delay from the step on
STEP_CYCLE   = 1             # first compared rise that carries the step
STEP_AFTER   = 10            # compared cycles from the step on
STEP_CYCLES  = STEP_CYCLE + STEP_AFTER
GEAR_WRITES  = [(0x03, NARROW_ACQUIRE), (0x04, NARROW_LEAVE),
                (0x05, NARROW_INTERMEDIATE), (0x06, NARROW_TRACK)]


def trace_gears(path, matched):
    """Gear of the logic after the fall that follows each compared rise but
    the last, whose fall comes after the run's end."""
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    falls, gears = rows[:, 0] * 1e-9, rows[:, 7].astype(int)
    after = [np.flatnonzero((falls > rise) & (falls < rise + T_REF)) for rise in matched[:-1]]
    if any(found.size == 0 for found in after):
        raise spice.SpiceError(f"step run: {path} lacks a fall after a compared rise")
    return [int(gears[found[0]]) for found in after]


def halving_and_detector(corner, folder, band):
    """The step check, then the model bench's detector deck for the step
    run's model, one after the other beside the local table."""
    halving = step_halving(corner, folder / "halving", band["coarse"], band["estimate"],
                           band["slow"])
    return halving, model_bench.detector_run(corner, folder / "step" / "detector")


def step_params(codes, figures, replica, latency):
    """Model parameters of the step run and the notes that head them.

    figures are the detector deck's, replica the restart replica's delay
    read in the start run and latency the osc rises from the load toggle to
    the bank change, read by the model bench's code latency deck at the
    step run's codes."""
    if isinstance(latency, bool) or int(latency) != latency or not 1 <= latency <= 15:
        raise spice.SpiceError(f"step run: code latency {latency!r} is not 1 to 15 osc rises")
    params = {
        "dither_lsb":           codes["dither"],
        "restart_latency_ps":   codes["latency"] * 1e12,
        "bias_wake_ns":         0.0,
        "divider_delay_ps":     codes["delay"] * 1e12,
        "divider_stopped_level": codes["stopped"],
        "code_latency_cycles":  int(latency),
        "detector_offset_ps":   figures["offset"] * 1e12,
        "detector_aperture_ps": figures["aperture"] * 1e12,
        "receiver_delay_ps":    figures["receiver_delay"] * 1e12,
        "replica_delay_ps":     replica * 1e12,
    }
    notes = [f"loop bench step run at {STEPS} steps a period",
             "bias_wake_ns 0 because pd stays low from reset and no wake is timed",
             f"code_latency_cycles {int(latency)} from the model bench's code latency deck "
             f"at coarse {codes['coarse']}, fine {codes['icode'] // 16}"]
    return params, notes


def step_model(folder, codes, figures, start_error, replica, latency):
    """The model from the transistor run's codes and gears and the step run's
    first phase error.

    Its table, dither step, restart latency and divider delay are those of
    the codes, read at the transistor run's step, its detector and receiver
    are read by the model bench's detector deck and its code latency by the
    model bench's code latency deck (step_params)."""
    folder.mkdir(parents=True, exist_ok=True)
    table_path, params_path = folder / "period_table.csv", folder / "model_params.txt"
    loop_behav.write_table(table_path, [(c, f, p * 1e12) for c, f, p in codes["rows"]])
    params, notes = step_params(codes, figures, replica, latency)
    if model_files.write_params(params_path, params, notes):
        raise spice.SpiceError("step run: a model parameter is missing")
    model = run_model.Model(table_path, params_path, folder)
    run = run_model.preset_step(model, codes["coarse"], codes["icode"], GEAR_WRITES, STEP_CYCLE,
                                PHASE_STEP * 1e12, STEP_CYCLES, start_phase_ps=start_error * 1e12)
    if model.failures:
        raise spice.SpiceError(f"step run, model: {len(model.failures)} assertion failures, "
                               f"the first: {model.failures[0][1]}")
    return run, params


def code_latency_run(corner, folder, codes):
    """The model bench's code latency deck at the step run's coarse and fine codes."""
    return model_bench.code_latency(corner, folder, codes["coarse"], codes["icode"] // 16)


def step_run(corner, folder, codes, shared, checks, latency):
    """Transistor step run and the model from the same codes, gears and phase.

    shared gives the transistor run's logic and start run, checks the
    detector deck's figures after the step check's and latency the code
    latency deck's osc rises."""
    vdd = corner["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    vvp, start = shared.result()

    placed = dict(start, compare=start["compare"] - STEP_START)
    rises = locked_rises(placed, STEP_CYCLES, STEP_CYCLE, PHASE_STEP)
    data, _, wall = transistor_run(corner, folder, vvp, rises, rises[-1] + 2e-9, "step")
    found = locked_edges(data, vdd, start, STEP_CYCLES)
    errors, matched = found["errors"][:STEP_CYCLES], found["matched"][:STEP_CYCLES]
    spacing = np.diff(matched) - T_REF
    expected = np.where(np.arange(1, STEP_CYCLES) == STEP_CYCLE, PHASE_STEP, 0.0)
    if np.max(np.abs(spacing - expected)) > 5e-12:
        raise spice.SpiceError("step run: the compared rises are not one a period with the step "
                               f"at rise {STEP_CYCLE}")
    np.savetxt(folder / "step_phase_error.txt", np.column_stack([matched, errors]),
               header="reference_edge_s phase_error_s")

    model, params = step_model(folder / "model", codes, checks.result()[1], errors[0],
                               start["replica"], latency.result())
    pct, cycle, model_mean, transistor_mean = step_response.step_error_pct(
        model["errors"], errors, STEP_CYCLE, PHASE_STEP)
    return {"codes": codes, "params": params, "transistor": errors, "model": model["errors"],
            "transistor_gears": trace_gears(folder / "logic_trace.txt", matched),
            "model_gears": model["gears"][:-1], "pct": pct, "cycle": cycle,
            "model_mean": model_mean, "transistor_mean": transistor_mean,
            "wall": wall}


def print_step(step):
    """The two responses, each named by its run, and the figure."""
    codes, params = step["codes"], step["params"]
    first = max(STEP_CYCLE, step_response.WINDOW - 1)
    means = {run: step_response.window_means(step[run])[first - step_response.WINDOW + 1:]
             * 1e12 for run in ("transistor", "model")}
    print(f"# step run: transistors from the transistor run's codes, logic and start run; the "
          f"model from the same codes, gears and first phase error, with the table, dither step, "
          f"restart latency and divider delay above, the model bench's detector deck "
          f"(detector offset {params['detector_offset_ps']:.2f} ps) and its code latency deck "
          f"at the same codes")
    print(f"step_code_latency_cycles = {params['code_latency_cycles']}")
    print(f"# step run: reference {PHASE_STEP * 1e12:.0f} ps late from compared cycle "
          f"{STEP_CYCLE}, cycles 0 to {STEP_CYCLES - 1}")
    for run in ("transistor", "model"):
        label = "transistors" if run == "transistor" else "model"
        print(f"# step run, {label}: phase error ps "
              + " ".join(f"{value * 1e12:.1f}" for value in step[run]))
        print(f"# step run, {label}: 4-cycle mean ps from cycle {first} "
              + " ".join(f"{value:.1f}" for value in means[run]))
        print(f"# step run, {label}: gear after the fall of cycles 0 to {STEP_CYCLES - 2} "
              + " ".join(str(g) for g in step[run + "_gears"]))
    print(f"# step run: largest difference at cycle {step['cycle']}, model "
          f"{step['model_mean'] * 1e12:.2f} ps, transistors "
          f"{step['transistor_mean'] * 1e12:.2f} ps")
    print(f"step_error_pct = {step['pct']:.2f}")
    print(f"step_wall_s = {step['wall']:.0f}")


# ---- settling run -----------------------------------------------------------
def settling_run(corner, folder, coarse, icode, rows, dither, latency, divider_delay,
                 stopped, offset=CODE_OFFSET):
    """Behavioural DCO and divider fitted at this corner, 56 cycles from the start error.

    offset is the start code less the lock code, in integral LSB."""
    vdd = corner["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    table_path = folder / "period_table.csv"
    loop_behav.write_table(table_path, [(c, f, p * 1e12) for c, f, p in rows])
    vvp = loop_behav.compile_cosim(folder, coarse, icode + offset, table_path, dither,
                                   latency * 1e12, divider_delay * 1e12, stopped)
    header, cells = spice.header_lines(), spice.netlist_lines()

    setup = setup_rises(SETTLE_RELEASE)
    rises = setup + [setup[-1] + T_REF]
    tstop = setup[-1] + 1.3 * T_REF
    data, _, _ = loop_behav.simulate(corner, header, cells, folder / "start", vvp, rises, tstop,
                                     "start", STEPS)
    release, clock, divided = loop_behav.start_edges(data, vdd, rises)

    compare = divided - PHASE_START - (clock - release)
    rises = setup + [compare + k * T_REF for k in range(SETTLE_CYCLES)]
    data, _, wall = loop_behav.simulate(corner, header, cells, folder, vvp, rises,
                                        rises[-1] + 2e-9, "settling", STEPS)
    ref = loop_behav.rising(data, "ref_clk", vdd)
    ref = ref[ref > clock + T_REF / 4]
    errors, matched = phase.phase_errors(ref, loop_behav.rising(data, "div_clk", vdd), T_REF)
    np.savetxt(folder / "settling_phase_error.txt", np.column_stack([matched, errors]),
               header="reference_edge_s phase_error_s")
    if len(errors) < SETTLE_CYCLES:
        raise spice.SpiceError(f"settling run: {len(errors)} of {SETTLE_CYCLES} cycles compared")
    return errors, wall


# ---- main -------------------------------------------------------------------
def print_lock(name, errors, run):
    """Lock cycle as a figure, or a line saying that the run did not lock."""
    try:
        print(f"{name} = {phase.lock_cycle(errors)}")
    except phase.LockError as exc:
        print(f"{run}: no lock within {SETTLE_CYCLES} cycles ({exc})")


def settling_pair(corner, folder, codes):
    """Settling runs from codes two fine steps slow and two fine steps fast."""
    arguments = (codes["coarse"], codes["icode"], codes["rows"], codes["dither"],
                 codes["latency"], codes["delay"], codes["stopped"])
    slow_start = settling_run(corner, folder / "settling", *arguments)
    fast_start = settling_run(corner, folder / "worst", *arguments, WORST_OFFSET)
    return slow_start, fast_start


def main():
    corner = spice.corner()
    folder = spice.run_dir()
    wall = time.time()

    # WORKERS ngspice runs at once. The band search probes two bands at a
    # time and runs the ends of its estimated band beside a single probe,
    # the step check and the detector deck run beside the local table,
    # and the code latency deck, the settling runs and then the step run
    # beside the transistor run, which starts as soon as the codes are read.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        band = lock_band(corner, folder / "codes", pool)
        checks = pool.submit(halving_and_detector, corner, folder, band)
        codes = lock_code(corner, folder / "codes", band)
        codes_wall = time.time() - wall
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        locked = step = None
        shared = Future()
        if TRANSISTOR_RUN:
            locked = pool.submit(locked_run, corner, folder / "locked", codes, shared)
            latency = pool.submit(code_latency_run, corner, folder / "step" / "load", codes)
        settling = pool.submit(settling_pair, corner, folder, codes)
        if TRANSISTOR_RUN:
            step = pool.submit(step_run, corner, folder / "step", codes, shared, checks, latency)

        print(f"# codes: DCO bench decks at {STEPS} steps a period of {PERIOD * 1e12:.0f} ps, "
              f"band search probes at {SEARCH_STEPS} and within {SEARCH_MARGIN:.0%} of it "
              f"again at {STEPS}")
        print(f"coarse_code = {codes['coarse']}")
        print(f"lock_icode = {codes['icode']}")
        print(f"fine_step_ps = {codes['step'] * 1e12:.3f}")
        print(f"dither_step_lsb = {codes['dither']:.3f}")
        print(f"restart_latency_ps = {codes['latency'] * 1e12:.1f}")
        print(f"divider_delay_ps = {codes['delay'] * 1e12:.1f}")
        print(f"divider_stopped_level = {codes['stopped']}")
        print(f"# codes: fine {band['estimate']} at {STEPS} and at {2 * STEPS} steps a period")
        print(f"step_halving_ps = {checks.result()[0] * 1e12:.3f}")
        print(f"# codes: read {codes_wall:.0f} s wall from the bench's start; processor time "
              f"of the runs ended by then {used.ru_utime + used.ru_stime:.0f} s", flush=True)

        (errors, settling_wall), (fast_errors, _) = settling.result()
        print("# settling run: behavioural DCO and divider, codes two fine steps slow")
        print(f"settling_initial_error_ps = {errors[0] * 1e12:.2f}")
        print(f"settling_final_mean4_ps = {np.mean(errors[-4:]) * 1e12:.2f}")
        print(f"settling_wall_s = {settling_wall:.0f}")
        print_lock("lock_cycles", errors, "settling run")
        print("# second settling run: codes two fine steps fast")
        print_lock("fast_late_lock_cycles", fast_errors, "settling run, fast codes")

        if locked is None:
            raise spice.SpiceError("transistor run left out (LOOP_TRANSISTOR=0)")
        figures, lines = locked.result()
        print(f"# transistor run: every block on transistors, {LOCKED_CYCLES} cycles from the "
              f"lock code, narrow gear preset; cc_jitter_pp_ps and power_mw over its last "
              f"{JITTER_CYCLES} cycles")
        print("\n".join(lines))
        for name, value in figures.items():
            print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
        print_step(step.result())
    print(f"# loop bench wall time {time.time() - wall:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, phase.LockError, run_model.ModelError, ValueError, OSError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_processor_time("loop")
