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
The transistor run holds every block on transistors for ten reference cycles
started in lock. Every printed figure names its run by its prefix or comment.
"""

import os
import pathlib
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import dco as dco_bench                        # noqa: E402
from benches import loop_behav                              # noqa: E402
from benches import spice                                   # noqa: E402
from measure import jitter, phase, power, waves              # noqa: E402

# ---- loop settings ----------------------------------------------------------
T_REF          = 25e-9      # 40 MHz reference
NDIV           = 20         # 800 MHz
PERIOD         = T_REF / NDIV
SETTLE_CYCLES  = 56         # compared cycles of the settling run
LOCKED_CYCLES  = int(os.environ.get("LOOP_LOCKED_CYCLES", "10"))
PHASE_START    = 312e-12    # divided edge late at the first comparison
CODE_OFFSET    = 32         # two fine steps slow, in integral LSB
WORST_OFFSET   = -32        # two fine steps fast, the worst pairing with a late edge (review C1)
REF_EDGE       = 200e-12    # source 10-90 % edge
SETUP_PERIOD   = 5e-9       # reference period while the ring is stopped
SETTLE_RELEASE = 2          # settling run: run rises at the second fall
LOCKED_RELEASE = 4          # transistor run: two gear writes come first
STEPS          = 200        # time steps a DCO cycle, as for jitter
FINE_SEARCH    = 56         # fine code of the coarse search (design review R3)
LOCAL_CODES    = 4          # fine codes measured either side of the lock code
RESTART_WINDOWS = 2         # windows left out of the transistor run's jitter span
TRACK_GEAR     = 0x44       # Kp 4, Ki 1, no intermediate length

COSIM_TOP = "fretick_cosim"
RTL = ["rtl/fretick_loop_filter.sv", "rtl/fretick_gears.sv", "rtl/fretick_regs.sv",
       "rtl/fretick_logic.sv", "benches/loop_cosim.sv"]

# dout bits, most significant first as d_cosim lists them
OUTPUTS = (["run"] + [f"p{b}" for b in (3, 2, 1, 0)] + [f"frac{b}" for b in (3, 2, 1, 0)]
           + [f"f{b}" for b in (5, 4, 3, 2, 1, 0)] + [f"c{b}" for b in (3, 2, 1, 0)])


# ---- codes at this corner ---------------------------------------------------
def band_period(corner, folder, coarse, fine, guess):
    slots, _ = dco_bench.simulate(corner, folder, f"search_{coarse}_{fine}", coarse,
                                  [(fine, 0)], guess)
    return slots[0]["period"]


def lock_code(corner, folder):
    """Fastest band still slower than PERIOD at fine 56, then the local table.

    Returns the coarse code, the integral code of PERIOD, the local rows
    (coarse, fine, period_s), the dither step as a share of the fine step, the
    restart latency and the divider's delay from osc to div_clk."""
    guess = 2.6e-9 * corner["vdd"] / 1.2
    low, high = 0, 15
    while low < high:
        middle = (low + high + 1) // 2
        if band_period(corner, folder, middle, FINE_SEARCH, guess) >= PERIOD:
            low = middle
        else:
            high = middle - 1
    coarse = low

    ends, latency = dco_bench.simulate(corner, folder, f"ends_{coarse}", coarse,
                                       [(0, 0), (63, 0)], guess)
    fast, slow = ends[0]["period"], ends[1]["period"]
    if not fast <= PERIOD <= slow:
        raise spice.SpiceError(f"band {coarse} spans {fast * 1e12:.1f} to {slow * 1e12:.1f} ps, "
                               f"not {PERIOD * 1e12:.1f} ps")
    estimate = int(round(63 * (PERIOD - fast) / (slow - fast)))
    fines = [f for f in range(estimate - LOCAL_CODES, estimate + LOCAL_CODES + 3) if 0 <= f <= 63]
    # the dither slot follows the plain slot of the same code, so that the
    # code it starts from is settled
    middle = len(fines) // 2
    slots = ([(f, 0) for f in fines[:middle + 1]] + [(fines[middle], 1)]
             + [(f, 0) for f in fines[middle + 1:]])
    local, _ = dco_bench.simulate(corner, folder, f"local_{coarse}", coarse, slots, slow,
                                  dco_bench.SWEEP_SKIP)
    delay = dco_bench.divider_delay(pathlib.Path(folder) / f"local_{coarse}.txt", corner["vdd"])
    dithered = local.pop(middle + 1)["period"]
    periods = np.array([s["period"] for s in local])

    below = [k for k, p in enumerate(periods) if p <= PERIOD]
    if not below or below[-1] + 1 >= len(fines):
        raise spice.SpiceError(f"codes {fines[0]} to {fines[-1]} of band {coarse} "
                               f"do not bracket {PERIOD * 1e12:.1f} ps")
    k = below[-1]
    fraction = (PERIOD - periods[k]) / (periods[k + 1] - periods[k])
    icode = 16 * fines[k] + int(round(16 * fraction))

    step = np.polyfit(fines, periods, 1)[0]
    dither = (dithered - periods[middle]) / step
    rows = [(coarse, 0, fast), (coarse, 63, slow)] + [(coarse, f, p) for f, p in zip(fines, periods)]
    return coarse, icode, sorted(set(rows)), dither, latency, delay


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
Xpd       ref_clk  div_clk  late vdda 0 bbpd
Xdco      c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 dith run ref_clk osc vdda 0 dco
Xdith     osc frac0 frac1 frac2 frac3 run dith vdda 0 dither_gate
Xdiv      osc p0 p1 p2 p3 run div_clk vdda 0 divider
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
save v(ref_clk) v(div_clk) v(clk_out) v(dith) v(run) v(late) v(f0) i(vana)
tran {tstep} {tstop} 0 {tmax}
wrdata {waves} v(ref_clk) v(div_clk) v(clk_out) v(dith) v(run) v(late) v(f0) i(vana)
rusage totiter traniter tranpoints
.endc
.end
"""


def compile_logic(folder, coarse, icode):
    """Logic started in lock: the acquisition gear takes the tracking values
    and the intermediate gear has no length."""
    rtl = [str(spice.ROOT / path) for path in RTL]
    vvp = folder / "logic.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", COSIM_TOP,
               f"-P{COSIM_TOP}.COARSE={coarse}", f"-P{COSIM_TOP}.ICODE={icode}",
               f"-P{COSIM_TOP}.NDIV={NDIV}", f"-P{COSIM_TOP}.ACQUIRE={TRACK_GEAR}",
               f"-P{COSIM_TOP}.INTERMEDIATE={TRACK_GEAR}"] + rtl
    proc = subprocess.run(command, capture_output=True, text=True)
    if proc.returncode != 0:
        raise spice.SpiceError("iverilog failed:\n" + proc.stdout + proc.stderr)
    return vvp


def transistor_run(corner, folder, vvp, rises, tstop, name):
    vdd = corner["vdd"]
    step = PERIOD / STEPS
    deck = DECK.format(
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


def locked_run(corner, folder, coarse, icode):
    """All blocks on transistors, ten reference cycles from the lock code and no phase error."""
    vdd = corner["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    vvp = compile_logic(folder, coarse, icode)

    # open-loop start: release edge and first divided edge
    setup = setup_rises(LOCKED_RELEASE)
    rises = setup + [setup[-1] + T_REF]
    tstop = setup[-1] + 1.3 * T_REF
    data, _, _ = transistor_run(corner, folder / "start", vvp, rises, tstop, "start")
    release, clock, divided = loop_behav.start_edges(data, vdd, rises)

    # first compared ref_clk edge on the first divided edge
    compare = divided - (clock - release)
    rises = setup + [compare + k * T_REF for k in range(LOCKED_CYCLES)]
    data, log, wall = transistor_run(corner, folder, vvp, rises, rises[-1] + 2e-9, "locked")

    ref = loop_behav.rising(data, "ref_clk", vdd)
    ref = ref[ref > clock + T_REF / 4]
    div = loop_behav.rising(data, "div_clk", vdd)
    errors, matched = phase.phase_errors(ref, div, T_REF)
    if len(errors) < LOCKED_CYCLES:
        raise spice.SpiceError(f"transistor run: {len(errors)} of {LOCKED_CYCLES} cycles compared")
    np.savetxt(folder / "locked_phase_error.txt", np.column_stack([matched, errors]),
               header="reference_edge_s phase_error_s")

    # divider count: clk_out rises in each reference window
    clk = loop_behav.rising(data, "clk_out", vdd)
    counts = [np.count_nonzero((clk > a) & (clk <= b)) for a, b in zip(div[:-1], div[1:])
              if a > matched[0] - T_REF / 2]

    # correction sign: each decision moves the code the right way at the next fall
    trace = np.loadtxt(folder / "logic_trace.txt", skiprows=1, ndmin=2)
    closed = trace[trace[:, 8] > 0]
    late, out = closed[:, 1], closed[:, 4]
    moves = np.sign(np.diff(out))
    wrong = int(np.count_nonzero((moves != 0) & (moves != np.where(late[1:] > 0, -1, 1))))

    # The ring's restart settles within about two windows, which a started
    # run would not see, so jitter and power are taken after them.
    span_from, span_to = matched[RESTART_WINDOWS], matched[-1]
    dither = loop_behav.rising(data, "dith", vdd)
    return {
        "locked_max_error_ps": np.max(np.abs(errors)) * 1e12,
        "locked_max_mean4_ps": np.max(np.abs(np.convolve(errors, np.ones(4) / 4, "valid"))) * 1e12,
        "divider_count_min": min(counts),
        "divider_count_max": max(counts),
        "correction_sign_errors": wrong,
        "cc_jitter_pp_ps": jitter.cc_jitter_pp(clk, span_from, span_to) * 1e12,
        "power_mw": power.mean_power(data["time"], data["i(vana)"], vdd, span_from,
                                     span_to) * 1e3,
        "dither_pulses": np.count_nonzero((dither > span_from) & (dither < span_to)),
        "locked_wall_s": wall,
    }


# ---- settling run -----------------------------------------------------------
def settling_run(corner, folder, coarse, icode, rows, dither, latency, divider_delay,
                 offset=CODE_OFFSET):
    """Behavioural DCO and divider fitted at this corner, 56 cycles from the start error.

    offset is the start code less the lock code, in integral LSB."""
    vdd = corner["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    table_path = folder / "period_table.csv"
    loop_behav.write_table(table_path, [(c, f, p * 1e12) for c, f, p in rows])
    vvp = loop_behav.compile_cosim(folder, coarse, icode + offset, table_path, dither,
                                   latency * 1e12, divider_delay * 1e12)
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


def main():
    corner = spice.corner()
    folder = spice.run_dir()

    coarse, icode, rows, dither, latency, delay = lock_code(corner, folder / "codes")
    print(f"coarse_code = {coarse}")
    print(f"lock_icode = {icode}")
    print(f"dither_step_lsb = {dither:.3f}")
    print(f"restart_latency_ps = {latency * 1e12:.1f}")
    print(f"divider_delay_ps = {delay * 1e12:.1f}")

    errors, wall = settling_run(corner, folder / "settling", coarse, icode, rows, dither,
                                latency, delay)
    print(f"settling_initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"settling_final_mean4_ps = {np.mean(errors[-4:]) * 1e12:.2f}")
    print(f"settling_wall_s = {wall:.0f}")
    print_lock("lock_cycles", errors, "settling run")

    # second settling run: codes two fine steps fast with the same late edge
    errors, _ = settling_run(corner, folder / "worst", coarse, icode, rows, dither, latency,
                             delay, WORST_OFFSET)
    print_lock("fast_late_lock_cycles", errors, "settling run, fast codes")

    locked = locked_run(corner, folder / "locked", coarse, icode)
    for name, value in locked.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, phase.LockError, ValueError, OSError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
