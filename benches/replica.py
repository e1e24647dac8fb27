# ----------------------------------------------------------------------------
# replica.py    restart replica delay and restart residual
# ----------------------------------------------------------------------------
"""Restart bench at one corner: the DCO restarted on a reference rise with
its real next stages, the restart replica on the same reference and the
detector on ref_late and div_clk. Prints the worst restart residual (first
divided rise less ref_late at a ring of the settled period) over fine codes
near both ends and the middle at N = 16, 20 and 24, each point at the coarse
band that serves its N at its fine code, and the replica's supply power, all
from the schematics.

Two short runs at coarse 8 give the period at both ends of the fine range,
and a third at coarse 2 the bands' spacing, at a coarser step, since they
only pick bands. The band of each point is then
estimated with the period going as 1 / (base + coarse) and linear in the
fine code."""

import concurrent.futures
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                   # noqa: E402
from measure import edges, latency, power, restart, waves   # noqa: E402

# ---- bench settings ---------------------------------------------------------
T_REF      = 25e-9          # 40 MHz reference
DIVIDES    = (16, 20, 24)   # 640, 800 and 960 MHz
FINES      = (1, 32, 62)    # both ends and the middle of the fine range
STEP       = 6.25e-12       # 200 steps of 1.25 ns, the transistor loop run's step
CAL_STEP   = 20e-12         # band runs: 50 steps of the fastest band period read, 1 ns
REF_AT     = 1.0e-9         # first reference rise, releases the ring
REF_EDGE   = 100e-12        # reference source edge ahead of the kit buffer
RUN_AT     = 0.3e-9         # run rises before the first reference rise
CYCLES     = 2              # reference cycles; the replica is read at the last
TAIL       = 13e-9          # after the last reference rise, past the power window
SHORT_TAIL = 4.5e-9         # other points: ref_late, then osc rise N + 2
POWER_AT   = (20, 32)       # N and fine of the point that reads the power
CAL_TAIL   = 20e-9          # length of a band run after the release, 9 periods of 2.3 ns
SETTLED    = 8              # osc periods averaged at the end
CAL_COARSE = 8              # coarse code of the band runs
LOW_COARSE = 2              # coarse code of the band spacing run
LIMIT      = 3e-9           # longest replica delay accepted
WORKERS    = 2              # ngspice runs at once

DECK = """\
* restart replica bench, {corner}
{header}
{cells}
.include {stdcells}

* The operating point did not converge at ss, 1.14 V, -40 C with the
* replica's own bias beside the DCO's. A 1 Tohm shunt on every node, about
* 1 pA, lets it converge.
.option rshunt=1e12

* ---- supplies ---------------------------------------------------------------
Vana      vdda      0  {vdd}
Vlogic    vdd_logic 0  {vdd}
Vrep      vdd_rep   0  {vdd}

* ---- codes, run and reference through kit buffers ---------------------------
{codes}
Vrun      run_src     0  PWL(0 0 {run_at:.4e} 0 {run_end:.4e} {vdd})
Vref      ref_clk_src 0  PULSE(0 {vdd} {ref_start:.4e} {edge:.3e} {edge:.3e} {ref_high:.4e} {t_ref:.4e})
Xb_run    run       run_src     vdd_logic 0 sg13g2_buf_2
Xb_ref    ref_clk   ref_clk_src vdd_logic 0 sg13g2_buf_2
Vrealign  realign   0  0

* ---- DCO, its next stages, replica and detector -----------------------------
* The replica takes the DCO's replica lines rbn and rbp and has a supply of
* its own, whose current is its power.
Xdco      c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 dith run pd ref_clk osc rbn rbp vdda 0 dco
Xdith     osc fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5 frac0 frac1 frac2 frac3 load run
+         f0 f1 f2 f3 f4 f5 dith vdda 0 dither_gate
Xdiv      osc p0 p1 p2 p3 run realign ref_clk ref_late div_clk vdda 0 divider
Xbuf      osc clk_out vdda 0 clk_buf
Cphy      clk_out 0 200f
Xrep      ref_clk c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 pd rbn rbp ref_late vdd_rep 0 restart_replica
Xpd       ref_late div_clk late vdda 0 bbpd
Cwlate    late      0  5f                 $ wire estimate

* Every run starts from Newton's operating point, with the ring stopped.
* Every node of the stopped ring, its switch stacks, the dither gate's
* synchronisers and the replica's copy is held, so there is one state; the
* 200 ns transient from zero that stood for it before cost 35 to 80 s a
* point and left a state of its own (Open items in detail, section 13).
.control
set wr_vecnames
set wr_singlescale
set numdgt=12
tran {step:.4e} {tstop:.4e} 0 {step:.4e}
wrdata {name}.txt v(ref_clk) v(ref_late) v(run) v(osc) v(div_clk) i(vrep)
.endc
.end
"""


def code_sources(vdd, coarse, fine, divide):
    levels = {f"c{b}": (coarse >> b) & 1 for b in range(4)}
    levels.update({f"fine_in{b}": (fine >> b) & 1 for b in range(6)})
    levels.update({f"p{b}": ((divide - 16) >> b) & 1 for b in range(4)})
    levels.update({f"frac{b}": 0 for b in range(4)})
    levels["pd"] = 0
    levels["load"] = 0
    return "\n".join(f"V{pin:<8} {pin:<8} 0  {level * vdd:.4g}" for pin, level in levels.items())


def band_base(period_low, period_high):
    """base of 1 / (base + coarse) from the periods at LOW_COARSE and
    CAL_COARSE at one fine code. Example: 1470.7 and 1092 ps give 15.3."""
    if not period_low > period_high > 0:
        raise ValueError(f"periods {period_low:.4e} and {period_high:.4e} s at coarse "
                         f"{LOW_COARSE} and {CAL_COARSE} do not fall with the code")
    return (CAL_COARSE * period_high - LOW_COARSE * period_low) / (period_low - period_high)


def band(low, high, base, fine, divide):
    """Coarse code whose period at this fine code lies nearest T_REF / divide.

    low and high are (fine, period) of the two band runs at CAL_COARSE; the
    period is taken linear in the fine code between them and as
    1 / (base + coarse). Example: 1130 ps at fine 1 and 1250 ps at fine 62,
    base 17, give 1191 ps at fine 32 and so coarse 12 at N = 24, 7 at N = 20
    and 2 at N = 16."""
    (fine_low, period_low), (fine_high, period_high) = low, high
    if not fine_high > fine_low or not (period_low > 0 and period_high > 0):
        raise ValueError(f"band runs at fine {fine_low} and {fine_high} give no slope")
    if not base > 0:
        raise ValueError(f"band base {base} is not positive")
    period = period_low + (period_high - period_low) * (fine - fine_low) / (fine_high - fine_low)
    estimate = (base + CAL_COARSE) * period * divide / T_REF - base
    return int(np.clip(round(estimate), 0, 15))


def simulate(corner, folder, name, coarse, fine, divide, tstop, step=STEP):
    """One run from Newton's operating point with the ring stopped."""
    vdd = corner["vdd"]
    deck = DECK.format(
        corner=corner["name"], header=spice.header_lines(), cells=spice.netlist_lines(),
        stdcells=spice.stdcell_netlist(), vdd=vdd, codes=code_sources(vdd, coarse, fine, divide),
        run_at=RUN_AT, run_end=RUN_AT + REF_EDGE, ref_start=REF_AT - REF_EDGE / 2,
        edge=REF_EDGE, ref_high=T_REF / 2 - REF_EDGE, t_ref=T_REF, step=step,
        tstop=tstop, name=name)
    spice.run(deck, folder, name)
    data = waves.read_wrdata(pathlib.Path(folder) / f"{name}.txt")
    keep = np.append(np.diff(data["time"]) > 0, True)
    data = {key: vector[keep] for key, vector in data.items()}
    rises = {key: edges.crossings(data["time"], data[f"v({key})"], vdd / 2, rising=True)
             for key in ("ref_clk", "ref_late", "run", "osc", "div_clk")}
    return data, rises


def calibrate(corner, folder, coarse, fine):
    """Settled period at this code, from a short run at CAL_STEP. It only
    picks the points' bands, so the longer period that a coarser step reads
    (design review, finding L3), about 0.2 %, moves no band but one whose
    estimate lies within about 0.04 of a half."""
    _, rises = simulate(corner, folder, f"band_{coarse}_{fine}", coarse, fine, 20,
                        REF_AT + CAL_TAIL, CAL_STEP)
    _, release = latency.restart_latency(rises["run"], rises["ref_clk"], rises["osc"])
    return restart.settled_period(rises["osc"], release, SETTLED)


def run_length(divide, fine):
    """Restart run length. The point at POWER_AT runs past the power window;
    the others end SHORT_TAIL after the last reference rise, past its
    ref_late rise and osc rise N + 2 after the release (about 29.6 ns at
    N = 16, coarse 0, fine 62, typ)."""
    tail = TAIL if (divide, fine) == POWER_AT else SHORT_TAIL
    return REF_AT + (CYCLES - 1) * T_REF + tail


def point(corner, folder, coarse, fine, divide):
    """One restart: the replica's delay, latency, divider delay, period,
    residual and, at POWER_AT only, the replica's mean power over one
    reference cycle (None elsewhere)."""
    vdd = corner["vdd"]
    data, rises = simulate(corner, folder, f"restart_{divide}_{coarse}_{fine}", coarse, fine,
                           divide, run_length(divide, fine))

    lag, release = latency.restart_latency(rises["run"], rises["ref_clk"], rises["osc"])
    delay = restart.replica_delay(rises["ref_clk"], rises["ref_late"], LIMIT)
    period = restart.settled_period(rises["osc"], release, SETTLED)
    residual = restart.restart_residual(release, rises["osc"], rises["div_clk"], divide, period,
                                        delay)
    divided = rises["div_clk"][rises["div_clk"] > release][0]
    launch = rises["osc"][rises["osc"] < divided][-1]

    # one reference cycle from before the first fall: the reset of the first
    # cycle and the firing of the second, the replica's steady cycle
    start = REF_AT + T_REF / 2 - REF_EDGE
    supply = None
    if (divide, fine) == POWER_AT:
        supply = power.mean_power(data["time"], data["i(vrep)"], vdd, start, start + T_REF)
    return {"coarse": coarse, "fine": fine, "divide": divide, "period": period,
            "latency": lag, "divider_delay": divided - launch, "replica_delay": delay,
            "residual": residual, "power": supply}


def power_column(supply):
    """Table entry of a point's power in mW, a dash where not read."""
    return f"{'-':>10}" if supply is None else f"{supply * 1e3:10.4f}"


def main():
    spice.yield_to_loop()
    wall = time.time()
    corner = spice.corner()
    folder = spice.run_dir()
    ends = (FINES[0], FINES[-1])
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = ((CAL_COARSE, ends[0]), (CAL_COARSE, ends[1]), (LOW_COARSE, ends[1]))
        low, high, spacing = pool.map(lambda code: calibrate(corner, folder, *code), runs)
        base = band_base(spacing, high)
        codes = [(band((ends[0], low), (ends[1], high), base, fine, divide), fine, divide)
                 for divide in DIVIDES for fine in FINES]
        points = list(pool.map(lambda code: point(corner, folder, *code), codes))

    worst = points[restart.worst_residual([found["residual"] for found in points])]
    middle = next(found for found in points if (found["divide"], found["fine"]) == POWER_AT)
    # spread of the restart path less the replica over the points, the
    # residual without the ring's own window error
    path = [found["latency"] + found["divider_delay"] - found["replica_delay"] for found in points]
    tracking = max(path) - min(path)

    print("# figures below from this bench's ngspice runs on the schematics, "
          f"step {STEP * 1e12:.2f} ps, band runs {CAL_STEP * 1e12:.2f} ps")
    print(f"# band runs at coarse {CAL_COARSE}: period {low * 1e12:.1f} ps at fine {ends[0]}, "
          f"{high * 1e12:.1f} ps at fine {ends[1]}; at coarse {LOW_COARSE}, fine {ends[1]}: "
          f"{spacing * 1e12:.1f} ps, so period as 1 / ({base:.2f} + coarse)")
    print("#   N  coarse  fine  period_ps  latency_ps  divider_ps  replica_ps  residual_ps  "
          "replica_mw")
    for found in points:
        print(f"#  {found['divide']:2d}  {found['coarse']:6d}  {found['fine']:4d}  "
              f"{found['period'] * 1e12:9.1f}  {found['latency'] * 1e12:10.1f}  "
              f"{found['divider_delay'] * 1e12:10.1f}  {found['replica_delay'] * 1e12:10.1f}  "
              f"{found['residual'] * 1e12:11.1f}  {power_column(found['power'])}")
    print(f"restart_residual_ps = {worst['residual'] * 1e12:.1f}")
    print(f"worst_divide = {worst['divide']}")
    print(f"worst_fine = {worst['fine']}")
    print(f"worst_coarse = {worst['coarse']}")
    print(f"replica_tracking_ps = {tracking * 1e12:.1f}")
    print(f"replica_delay_ps = {middle['replica_delay'] * 1e12:.1f}")
    print(f"restart_latency_ps = {middle['latency'] * 1e12:.1f}")
    print(f"replica_power_mw = {middle['power'] * 1e3:.4f}")
    print(f"replica_wall_s = {time.time() - wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as exc:
        print(f"replica bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_processor_time("replica")
