# ----------------------------------------------------------------------------
# replica.py    restart replica delay and restart residual
# ----------------------------------------------------------------------------
"""Restart bench at one corner: the DCO restarted on a reference rise with
its real next stages, the restart replica on the same reference and the
detector on ref_late and div_clk. Prints the replica's delay and the restart
residual (first divided rise less ref_late at a ring of the settled period),
all from the schematics.

The first run is at coarse 8, fine 32. The coarse code of 800 MHz is then
estimated from its period, with the period going as 1 / (17 + coarse), and
the residual is read in a second run at that code."""

import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                   # noqa: E402
from measure import edges, latency, restart, waves          # noqa: E402

# ---- bench settings ---------------------------------------------------------
T_REF      = 25e-9          # 40 MHz reference
NDIV       = 20             # 800 MHz, p = 4
STEP       = 6.25e-12       # 200 steps of 1.25 ns, the transistor loop run's step
REF_AT     = 1.0e-9         # first reference rise, releases the ring
REF_EDGE   = 100e-12        # reference source edge ahead of the kit buffer
RUN_AT     = 0.3e-9         # run rises before the first reference rise
CYCLES     = 2              # reference cycles; the replica is read at the last
TAIL       = 18e-9          # after the last reference rise, N + 2 periods of 1.9 ns
SETTLED    = 8              # osc periods averaged at the end
FIRST_CODE = (8, 32)        # coarse and fine of the first run
BAND_BASE  = 17             # period about 1 / (BAND_BASE + coarse)
LIMIT      = 3e-9           # longest replica delay accepted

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

* ---- codes, run and reference through kit buffers ---------------------------
{codes}
Vrun      run_src     0  PWL(0 0 {run_at:.4e} 0 {run_end:.4e} {vdd})
Vref      ref_clk_src 0  PULSE(0 {vdd} {ref_start:.4e} {edge:.3e} {edge:.3e} {ref_high:.4e} {t_ref:.4e})
Xb_run    run       run_src     vdd_logic 0 sg13g2_buf_2
Xb_ref    ref_clk   ref_clk_src vdd_logic 0 sg13g2_buf_2
Vrealign  realign   0  0

* ---- DCO, its next stages, replica and detector -----------------------------
* The replica takes the DCO's bias lines by their internal names, because
* the dco has no bias ports.
Xdco      c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 dith run pd ref_clk osc rbn rbp vdda 0 dco
Xdith     osc fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5 frac0 frac1 frac2 frac3 load run
+         f0 f1 f2 f3 f4 f5 dith vdda 0 dither_gate
Xdiv      osc p0 p1 p2 p3 run realign ref_clk ref_late div_clk vdda 0 divider
Xbuf      osc clk_out vdda 0 clk_buf
Cphy      clk_out 0 200f
Xrep      ref_clk c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 pd rbn rbp ref_late vdda 0 restart_replica
Xpd       ref_late div_clk late vdda 0 bbpd
Cwlate    late      0  5f                 $ wire estimate

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
tran {step:.4e} {tstop:.4e} 0 {step:.4e}
wrdata {name}.txt v(ref_clk) v(ref_late) v(run) v(osc) v(div_clk)
.endc
.end
"""


def code_sources(vdd, coarse, fine):
    levels = {f"c{b}": (coarse >> b) & 1 for b in range(4)}
    levels.update({f"fine_in{b}": (fine >> b) & 1 for b in range(6)})
    levels.update({f"p{b}": ((NDIV - 16) >> b) & 1 for b in range(4)})
    levels.update({f"frac{b}": 0 for b in range(4)})
    levels["pd"] = 0
    levels["load"] = 0
    return "\n".join(f"V{pin:<8} {pin:<8} 0  {level * vdd:.4g}" for pin, level in levels.items())


def run(corner, folder, coarse, fine):
    """One restart: the replica's delay, latency, divider delay, period and residual."""
    vdd = corner["vdd"]
    name = f"restart_{coarse}_{fine}"
    deck = DECK.format(
        corner=corner["name"], header=spice.header_lines(), cells=spice.netlist_lines(),
        stdcells=spice.stdcell_netlist(), vdd=vdd, codes=code_sources(vdd, coarse, fine),
        run_at=RUN_AT, run_end=RUN_AT + REF_EDGE, ref_start=REF_AT - REF_EDGE / 2,
        edge=REF_EDGE, ref_high=T_REF / 2 - REF_EDGE, t_ref=T_REF, step=STEP,
        tstop=REF_AT + (CYCLES - 1) * T_REF + TAIL, name=name)
    spice.run(deck, folder, name)
    data = waves.read_wrdata(pathlib.Path(folder) / f"{name}.txt")
    keep = np.append(np.diff(data["time"]) > 0, True)
    data = {key: vector[keep] for key, vector in data.items()}
    rises = {key: edges.crossings(data["time"], data[f"v({key})"], vdd / 2, rising=True)
             for key in ("ref_clk", "ref_late", "run", "osc", "div_clk")}

    lag, release = latency.restart_latency(rises["run"], rises["ref_clk"], rises["osc"])
    delay = restart.replica_delay(rises["ref_clk"], rises["ref_late"], LIMIT)
    period = restart.settled_period(rises["osc"], release, SETTLED)
    residual = restart.restart_residual(release, rises["osc"], rises["div_clk"], NDIV, period,
                                        delay)
    divided = rises["div_clk"][rises["div_clk"] > release][0]
    launch = rises["osc"][rises["osc"] < divided][-1]
    return {"coarse": coarse, "fine": fine, "period": period, "latency": lag,
            "divider_delay": divided - launch, "replica_delay": delay, "residual": residual}


def main():
    wall = time.time()
    corner = spice.corner()
    folder = spice.run_dir()
    first = run(corner, folder, *FIRST_CODE)
    estimate = (BAND_BASE + FIRST_CODE[0]) * first["period"] * NDIV / T_REF - BAND_BASE
    coarse = int(np.clip(round(estimate), 0, 15))
    found = first if coarse == FIRST_CODE[0] else run(corner, folder, coarse, FIRST_CODE[1])

    print("# figures below from this bench's ngspice runs on the schematics, "
          f"step {STEP * 1e12:.2f} ps, N = {NDIV}")
    print(f"# first run at coarse {FIRST_CODE[0]}, fine {FIRST_CODE[1]}: restart residual "
          f"{first['residual'] * 1e12:.1f} ps at a period of {first['period'] * 1e12:.1f} ps")
    print(f"replica_coarse = {found['coarse']}")
    print(f"replica_period_ps = {found['period'] * 1e12:.1f}")
    print(f"restart_latency_ps = {found['latency'] * 1e12:.1f}")
    print(f"divider_delay_ps = {found['divider_delay'] * 1e12:.1f}")
    print(f"replica_delay_ps = {found['replica_delay'] * 1e12:.1f}")
    print(f"restart_residual_ps = {found['residual'] * 1e12:.1f}")
    print(f"replica_wall_s = {time.time() - wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as exc:
        print(f"replica bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
