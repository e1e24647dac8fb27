# ----------------------------------------------------------------------------
# fine_retime.py    fine code carry through the retiming latches
# ----------------------------------------------------------------------------
"""Fine code stepped between 31 and 32 through the dither gate, at N = 16, 20, 24.

The DCO, dither gate, divider and clock buffer run on transistors. The logic's
outputs reach them through kit buffers. load toggles at every reference fall,
and the code changes at each of the first three falls, with fine_in bit 5
launched 100 ps after the other bits. The bench prints, in fine steps, how far
any ring period lies beyond the range of the two codes' steady periods.
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                   # noqa: E402
from measure import edges, glitch, waves                    # noqa: E402

# ---- bench settings ---------------------------------------------------------
T_REF      = 25e-9          # 40 MHz reference
RUN_RISE   = 0.3e-9         # run rises before the first reference rise
REF_RISE   = 1.0e-9         # first reference rise, releases the ring
EDGE       = 50e-12         # source edges ahead of the kit buffers
LATE       = 100e-12        # fine_in bit 5 after the other bits
STEPS      = 200            # time steps a DCO cycle, as in the loop's transistor run
CODES      = (31, 32, 31, 32)  # fine code of each window, from the release
AFTER      = 6e-9           # simulated time after the last change
SETTLE     = 6              # cycles left out after a change for the steady period
COARSE     = {16: 1, 20: 5, 24: 9}  # band that holds codes 31 and 32 near N x 40 MHz
RING_NODE  = "xdco.ring2"

# ---- deck -------------------------------------------------------------------
DECK = """\
* fine code carry through the dither gate, N = {ndiv}, {corner}
{header}
{cells}
.include {stdcells}

* ---- supplies ---------------------------------------------------------------
Vdco      vdd_dco   0  {vdd}
Vnext     vdd_next  0  {vdd}
Vlogic    vdd_logic 0  {vdd}

* ---- logic outputs through kit buffers -------------------------------------
Vrun      run_src   0  PWL(0 0 {run_rise:.4e} 0 {run_end:.4e} {vdd})
Vref      ref_src   0  PULSE(0 {vdd} {ref_start:.4e} {edge:.3e} {edge:.3e} {ref_high:.4e} {t_ref:.4e})
Vload     load_src  0  PULSE(0 {vdd} {fall:.4e} {edge:.3e} {edge:.3e} {load_high:.4e} {load_period:.4e})
{code_sources}
Xb_run    run       run_src   vdd_logic 0 sg13g2_buf_2
Xb_ref    ref_clk   ref_src   vdd_logic 0 sg13g2_buf_2
Xb_load   load      load_src  vdd_logic 0 sg13g2_buf_2
{code_buffers}

* ---- blocks ----------------------------------------------------------------
Xdco      c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 dith run pd ref_clk osc rbn rbp vdd_dco 0 dco
Xdith     osc fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5 frac0 frac1 frac2 frac3
+         load run f0 f1 f2 f3 f4 f5 dith vdd_next 0 dither_gate
Xdiv      osc p0 p1 p2 p3 run 0 ref_clk ref_clk div_clk vdd_next 0 divider
Xdiv_load div_load  div_clk   vdd_next  0 sg13g2_inv_1
Xbuf      osc clk_out vdd_next 0 clk_buf
Cphy      clk_out   0  200f

.control
set wr_vecnames
set wr_singlescale
save v(osc) v({ring}) v(load) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5)
tran {tstep:.4e} {tstop:.4e} 0 {tstep:.4e}
wrdata {name}.txt v(osc) v({ring}) v(load) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5)
.endc
.end
"""


def falls():
    """Reference falls at which load toggles, from the first."""
    return [REF_RISE + T_REF / 2 + k * T_REF for k in range(len(CODES) - 1)]


def code_pwl(bit, vdd):
    """PWL points of one fine_in source over the windows of CODES."""
    shift = LATE if bit == 5 else 0.0
    level = [((code >> bit) & 1) * vdd for code in CODES]
    points = [(0.0, level[0])]
    for fall, before, after in zip(falls(), level[:-1], level[1:]):
        points += [(fall + shift, before), (fall + shift + EDGE, after)]
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def build_deck(corner, ndiv, name):
    vdd = corner["vdd"]
    coarse = COARSE[ndiv]
    static = {f"c{b}": (coarse >> b) & 1 for b in range(4)}
    static.update({f"p{b}": ((ndiv - 16) >> b) & 1 for b in range(4)})
    static.update({f"frac{b}": 0 for b in range(4)})
    static["pd"] = 0
    sources = [f"Vfine{b}    fine{b}_src 0  PWL({code_pwl(b, vdd)})" for b in range(6)]
    buffers = [f"Xb_fine{b}  fine_in{b:<3} fine{b}_src vdd_logic 0 sg13g2_buf_2" for b in range(6)]
    for pin, bit in static.items():
        buffers.append(f"Xb_{pin:<6} {pin:<9} {'vdd_logic' if bit else '0':<9} vdd_logic 0 sg13g2_buf_2")
    tstop = falls()[-1] + AFTER
    deck = DECK.format(
        ndiv=ndiv, corner=corner["name"], header=spice.header_lines(),
        cells=spice.netlist_lines(), stdcells=spice.stdcell_netlist(), vdd=vdd,
        run_rise=RUN_RISE, run_end=RUN_RISE + EDGE, ref_start=REF_RISE - EDGE / 2,
        edge=EDGE, ref_high=T_REF / 2 - EDGE, t_ref=T_REF, fall=falls()[0],
        load_high=T_REF - EDGE, load_period=2 * T_REF, code_sources="\n".join(sources),
        code_buffers="\n".join(buffers), ring=RING_NODE,
        tstep=T_REF / ndiv / STEPS, tstop=tstop, name=name)
    return deck, tstop


# ---- figures ----------------------------------------------------------------
def measure(path, vdd):
    """Glitch in fine steps, the two steady periods, f skew and code latency."""
    data = waves.read_wrdata(path)
    t = data["time"]
    ring = edges.crossings(t, data[f"v({RING_NODE})"], vdd / 2, rising=True)
    osc = edges.crossings(t, data["v(osc)"], vdd / 2, rising=True)
    if ring.size < 30:
        raise spice.SpiceError(f"{pathlib.Path(path).name}: {ring.size} ring rises, 30 needed")
    starts, periods = ring[:-1], np.diff(ring)
    changes = [f for f, a, b in zip(falls(), CODES[:-1], CODES[1:]) if a != b]

    # steady periods: the tail of each window that holds one code
    steady = {}
    bounds = [REF_RISE] + falls() + [t[-1]]
    for code, start, end in zip(CODES, bounds[:-1], bounds[1:]):
        if start == REF_RISE or end == t[-1]:
            continue
        period = np.median(periods[(starts > start) & (starts < end)])
        steady.setdefault(code, glitch.steady_period(starts, periods, start + SETTLE * period,
                                                      end))
    if set(steady) != {31, 32}:
        raise spice.SpiceError("the run holds no steady window of each code")
    span = starts > changes[0] - 1e-9
    excess = glitch.glitch_lsb(periods[span], steady[31], steady[32])

    # every bit changes at every change; skew and latency from the mid crossings
    load = np.sort(np.concatenate([edges.crossings(t, data["v(load)"], vdd / 2, rising=r)
                                   for r in (True, False)]))
    skews, latencies = [], []
    for change in changes:
        mids = []
        for bit in range(6):
            v = data[f"v(f{bit})"]
            both = np.sort(np.concatenate([edges.crossings(t, v, vdd / 2, rising=r)
                                           for r in (True, False)]))
            after = both[both > change]
            if after.size == 0:
                raise spice.SpiceError(f"f{bit} did not change after the fall at {change:.4g} s")
            mids.append(after[0])
        skews.append(max(mids) - min(mids))
        toggle = load[load > change][0]
        latencies.append(np.count_nonzero((osc > toggle) & (osc < min(mids))))
    return excess, steady, max(skews), min(latencies), max(latencies)


def main():
    spice.yield_to_loop()
    corner = spice.corner()
    folder = spice.run_dir()
    worst = 0.0
    for ndiv in sorted(COARSE):
        name = f"retime_n{ndiv}"
        deck, _ = build_deck(corner, ndiv, name)
        spice.run(deck, folder, name, timeout=3600)
        excess, steady, skew, first, last = measure(folder / f"{name}.txt", corner["vdd"])
        worst = max(worst, excess)
        print(f"n{ndiv}_frequency_mhz = {1e-6 / steady[31]:.2f}")
        print(f"n{ndiv}_fine_step_ps = {abs(steady[32] - steady[31]) * 1e12:.3f}")
        print(f"n{ndiv}_fine_glitch_lsb = {excess:.3f}")
        print(f"n{ndiv}_fine_skew_ps = {skew * 1e12:.1f}")
        print(f"n{ndiv}_code_latency_min = {first}")
        print(f"n{ndiv}_code_latency_max = {last}")
    print(f"fine_glitch_lsb = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError, IndexError, OSError) as exc:
        print(f"fine_retime bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_processor_time("fine_retime")
