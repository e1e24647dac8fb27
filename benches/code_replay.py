# ----------------------------------------------------------------------------
# code_replay.py    DCO periods against a replayed code sequence
# ----------------------------------------------------------------------------
"""Code sequences of the logic replayed into the dither gate at N = 20.

The DCO, dither gate, divider and clock buffer run on transistors with their
loop loads. The logic's outputs reach them through kit buffers, all at once
after each reference fall, as in the loop deck. The reference is compressed
to WINDOW, since the gate needs only the load toggle. The sequence steps
fine k with frac 15 to k + 1 with frac 0 and back, kicks frac by one, and
moves fine and frac at one toggle. Each clk_out period is compared with the
periods its code may give, from a fit of the period to the units the bank
held, and each stretch of one code's dith count with frac / 16.
"""

import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                   # noqa: E402
from measure import edges, latency, sequence, waves        # noqa: E402

# ---- bench settings ---------------------------------------------------------
WINDOW     = 5.5e-9         # compressed reference period, 4.6 DCO cycles
RUN_RISE   = 0.3e-9         # run rises before the first reference rise
REF_RISE   = 1.0e-9         # first reference rise, releases the ring
EDGE       = 50e-12         # source edges ahead of the kit buffers
LOGIC      = 100e-12        # reference fall to the logic's outputs
STEPS      = 200            # time steps a DCO cycle, as in the loop's transistor run
NDIV       = 20
COARSE     = 5
SKIP       = 10e-9          # ring settling after the release, left out
LEAD       = 2              # reference falls before the first code change
# Fine offset from the base code and frac of each window. The frac 15
# windows advance the accumulator by four or five cycles, so the eight
# changes from frac 15 to 0 meet it in most of its 16 states.
SEQUENCE   = (((0, 15), (1, 0)) * 8
              + ((0, 14), (0, 15), (1, 1), (0, 14), (1, 0), (0, 15), (0, 14)))
BASES      = (31, 15)
WORKERS    = int(os.environ.get("REPLAY_WORKERS", "2"))     # ngspice runs at once
BASE_OF    = {f"replay_{base}": base for base in BASES}

# ---- deck -------------------------------------------------------------------
DECK = """\
* replayed code sequence, base {base}, {corner}
{header}
{cells}
.include {stdcells}

* The gate's dynamic nodes and the divider's precharged nodes have no DC
* path while the ring is stopped, and at ss, 1.14 V, -40 C the operating
* point failed without a path to ground. 1 Tohm leaks about 1 pA.
.option rshunt=1e12

* ---- supplies ---------------------------------------------------------------
Vana      vdda      0  {vdd}
Vlogic    vddd      0  {vdd}

* ---- logic outputs through kit buffers -------------------------------------
Vrun      run_src   0  PWL(0 0 {run_rise:.4e} 0 {run_end:.4e} {vdd})
Vref      ref_src   0  PULSE(0 {vdd} {ref_start:.4e} {edge:.3e} {edge:.3e} {ref_high:.4e} {window:.4e})
Vload     load_src  0  PULSE(0 {vdd} {first:.4e} {edge:.3e} {edge:.3e} {load_high:.4e} {load_period:.4e})
{code_sources}
Xb_run    run       run_src   vddd 0 sg13g2_buf_2
Xb_ref    ref_clk   ref_src   vddd 0 sg13g2_buf_2
Xb_load   load      load_src  vddd 0 sg13g2_buf_2
{code_buffers}

* ---- blocks ----------------------------------------------------------------
Xdco      c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 dith run pd ref_clk osc rbn rbp vdda 0 dco
Xdith     osc fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5 frac0 frac1 frac2 frac3 load run
+         f0 f1 f2 f3 f4 f5 dith vdda 0 dither_gate
Xdiv      osc p0 p1 p2 p3 run 0 ref_clk ref_clk div_clk vdda 0 divider
Xdiv_load div_load  div_clk   vdda  0 sg13g2_inv_1
Xbuf      osc clk_out vdda 0 clk_buf
Cphy      clk_out   0  200f

.control
set wr_vecnames
set wr_singlescale
save v(osc) v(clk_out) v(load) v(xdith.toggle) v(dith) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5)
tran {tstep:.4e} {tstop:.4e} 0 {tstep:.4e}
wrdata {name}.txt v(osc) v(clk_out) v(load) v(xdith.toggle) v(dith) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5)
.endc
.end
"""


def falls():
    """Reference falls at which load toggles, from the first."""
    return [REF_RISE + WINDOW / 2 + k * WINDOW for k in range(LEAD, LEAD + len(SEQUENCE) - 1)]


def pwl(levels, vdd):
    """PWL points of one logic output over the windows of SEQUENCE."""
    points = [(0.0, levels[0] * vdd)]
    for fall, before, after in zip(falls(), levels[:-1], levels[1:]):
        points += [(fall + LOGIC, before * vdd), (fall + LOGIC + EDGE, after * vdd)]
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def build_deck(corner, base, name):
    vdd = corner["vdd"]
    fines = [base + offset for offset, _ in SEQUENCE]
    fracs = [frac for _, frac in SEQUENCE]
    lines, buffers = [], []
    for bit in range(6):
        lines.append(f"Vfine{bit}    fine{bit}_src 0  PWL({pwl([(c >> bit) & 1 for c in fines], vdd)})")
        buffers.append(f"Xb_fine{bit}  fine_in{bit}  fine{bit}_src vddd 0 sg13g2_buf_2")
    for bit in range(4):
        lines.append(f"Vfrac{bit}    frac{bit}_src 0  PWL({pwl([(c >> bit) & 1 for c in fracs], vdd)})")
        buffers.append(f"Xb_frac{bit}  frac{bit}     frac{bit}_src vddd 0 sg13g2_buf_2")
    static = {f"c{b}": (COARSE >> b) & 1 for b in range(4)}
    static.update({f"p{b}": ((NDIV - 16) >> b) & 1 for b in range(4)})
    static["pd"] = 0
    for pin, bit in static.items():
        buffers.append(f"Xb_{pin:<6} {pin:<9} {'vddd' if bit else '0':<5} vddd 0 sg13g2_buf_2")
    tstop = falls()[-1] + WINDOW
    deck = DECK.format(
        base=base, corner=corner["name"], header=spice.header_lines(),
        cells=spice.netlist_lines(), stdcells=spice.stdcell_netlist(), vdd=vdd,
        run_rise=RUN_RISE, run_end=RUN_RISE + EDGE, ref_start=REF_RISE - EDGE / 2,
        edge=EDGE, ref_high=WINDOW / 2 - EDGE, window=WINDOW,
        first=falls()[0] + LOGIC, load_high=WINDOW - EDGE, load_period=2 * WINDOW,
        code_sources="\n".join(lines), code_buffers="\n".join(buffers),
        tstep=25e-9 / NDIV / STEPS, tstop=tstop, name=name)
    return deck


# ---- figures ----------------------------------------------------------------
def level(t, v, at, vdd):
    return (np.interp(at, t, v) > vdd / 2).astype(int)


def measure(path, vdd):
    """Per clk_out period the code held and the code due, and the figures."""
    data = waves.read_wrdata(path)
    t = data["time"]
    osc = edges.crossings(t, data["v(osc)"], vdd / 2, rising=True)
    clk = edges.crossings(t, data["v(clk_out)"], vdd / 2, rising=True)
    clk = clk[clk > REF_RISE + SKIP]
    starts, periods = clk[:-1], np.diff(clk)
    # the bank changes about 150 ps after an osc rise, before the clk_out
    # rise, so the code a period holds is read in its middle
    middle = starts + periods / 2
    fine = sum(level(t, data[f"v(f{b})"], middle, vdd) << b for b in range(6))
    dith = level(t, data["v(dith)"], middle, vdd)

    toggles = np.sort(np.concatenate([edges.crossings(t, data["v(load)"], vdd / 2, rising=r)
                                      for r in (True, False)]))
    seen = edges.crossings(t, data["v(xdith.toggle)"], vdd / 2, rising=True)
    if toggles.size != len(SEQUENCE) - 1:
        raise spice.SpiceError(f"{toggles.size} load toggles, {len(SEQUENCE) - 1} expected")
    seen = np.array([seen[seen > toggle][0] for toggle in toggles])
    # each period from the osc rise that starts it
    own = osc[np.searchsorted(osc, starts) - 1]
    codes = [(BASE_OF[path.stem] + offset, frac) for offset, frac in SEQUENCE]
    pins, inner = [], []
    for toggle, found, before, after in zip(toggles, seen, codes[:-1], codes[1:]):
        if before[0] == after[0]:
            continue
        moved = own[(own > toggle) & (fine == after[0])]
        if moved.size == 0:
            raise spice.SpiceError(f"fine code {after[0]} never reached the bank")
        pins.append(latency.code_latency_cycles(osc, toggle, moved[0]))
        inner.append(latency.code_latency_cycles(osc, found, moved[0]))
    if not inner:
        raise spice.SpiceError("no change of the fine code in the sequence")
    # the code is due on the same osc rise after the synchroniser has seen
    # the toggle for frac changes as for fine changes
    due = min(inner)
    changes = [osc[osc > found][due - 1] for found in seen]
    held = sequence.cycle_codes(own, changes, codes)

    model = np.column_stack([np.ones_like(periods), fine + dith])
    fit, *_ = np.linalg.lstsq(model, periods, rcond=None)
    unit_period = lambda units: fit[0] + fit[1] * units     # noqa: E731
    return {
        "starts": starts, "periods": periods, "fine": fine, "dith": dith, "held": held,
        "step": fit[1], "latency_min": min(pins), "latency_max": max(pins),
        "inner_spread": max(inner) - min(inner),
        "fine_errors": int(sum(f != code[0] for f, code in zip(fine, held))),
        "dither_error": sequence.dither_error(dith, [code[1] for code in held]),
        "excess": sequence.period_excess(periods, held, unit_period),
        "residual": periods - model @ fit,
    }


# printed name, key of measure(), format
FIGURES = (("code_latency_min", "latency_min", "d"), ("code_latency_max", "latency_max", "d"),
           ("seen_latency_spread", "inner_spread", "d"), ("fine_errors", "fine_errors", "d"),
           ("dither_error", "dither_error", ".4f"), ("period_excess_lsb", "excess", ".3f"))


def main():
    spice.yield_to_loop()
    corner = spice.corner()
    folder = spice.run_dir()

    def one(base):
        name = f"replay_{base}"
        spice.run(build_deck(corner, base, name), folder, name, timeout=3600)
        return measure(folder / f"{name}.txt", corner["vdd"])

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(BASES, pool.map(one, BASES)))
    for base, found in results.items():
        print(f"# base {base}: {len(SEQUENCE)} windows of {WINDOW * 1e9:g} ns, unit step "
              f"{found['step'] * 1e12:.3f} ps; clk_out periods, the code due and the units held")
        for k in range(found["periods"].size):
            fine, frac = found["held"][k]
            print(f"# base {base} {found['starts'][k] * 1e9:8.3f} ns  period "
                  f"{found['periods'][k] * 1e12:8.2f} ps  due {fine:2d}+{frac:02d}/16  held "
                  f"{found['fine'][k]:2d}+{found['dith'][k]}  residual "
                  f"{found['residual'][k] * 1e12:6.2f} ps")
        for name, key, form in FIGURES:
            print(f"base{base}_{name} = {found[key]:{form}}")
    # the worst of the two bases, the fine errors added up
    for name, key, form in FIGURES[2:]:
        pick = sum if key == "fine_errors" else max
        print(f"replay_{name} = {pick(f[key] for f in results.values()):{form}}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError, IndexError, OSError) as exc:
        print(f"code_replay bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_processor_time("code_replay")
