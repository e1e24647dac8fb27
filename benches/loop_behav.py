# ----------------------------------------------------------------------------
# loop_behav.py    loop closed on the behavioural DCO and divider
# ----------------------------------------------------------------------------
"""Transistor receiver and detector around the logic and the behavioural DCO,
dither gate and divider, which share one d_cosim instance."""

import argparse
import csv
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                   # noqa: E402
from measure import edges, jitter, phase, waves             # noqa: E402

# ---- loop settings ----------------------------------------------------------
T_REF        = 25e-9        # 40 MHz reference
NDIV         = 20           # 800 MHz
CYCLES       = 56           # compared reference cycles
JITTER_SPAN  = 16           # last cycles for cycle-to-cycle jitter
PHASE_START  = 312e-12      # divided edge late at the first comparison
CODE_OFFSET  = 32           # two fine steps slow, in integral LSB
REF_EDGE     = 200e-12      # source 10-90 % edge
RELEASE_EDGE = 2            # the logic raises run at the second fall
STEPS        = 100          # time steps a DCO cycle, for the detector's edges
BRIDGE_EDGE  = 100e-12      # div_clk edge out of the bridge, before its buffer

# ---- behavioural blocks (defaults of the models) ----------------------------
DITHER_LSB       = 1.0
LATENCY_PS       = 200.0
DIVIDER_DELAY_PS = 150.0
DIVIDER_STOPPED  = 1        # div_clk high while run is low, as the transistor divider holds it

# Synthetic table, the same as the behavioural DCO's default
SYNTHETIC_T0_PS  = 1777.0
COARSE_GAIN      = 0.07
FINE_GAIN        = 0.0015

COSIM_TOP = "fretick_behav_cosim"
SOURCES = ["rtl/fretick_loop_filter.sv", "rtl/fretick_gears.sv", "rtl/fretick_regs.sv",
           "rtl/fretick_sequencer.sv", "rtl/fretick_lock_detect.sv", "rtl/fretick_div_counter.sv",
           "rtl/fretick_logic.sv", "benches/loop_cosim.sv", "behavioural/dco.sv",
           "behavioural/dither_gate.sv", "model/model_files.sv", "model/model_divider.sv",
           "behavioural/loop_behav_cosim.sv"]

# ---- corners by hand, when signoff sets none --------------------------------
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
HAND_CORNERS = {
    "typ":  {"mos": "mos_tt", "passive": "typ", "vdd": 1.20, "temp": 27},
    "slow": {"mos": "mos_ss", "passive": "wcs", "vdd": 1.14, "temp": 105},
    "fast": {"mos": "mos_ff", "passive": "bcs", "vdd": 1.26, "temp": -40},
}


def hand_corner(name):
    row = HAND_CORNERS[name]
    header = "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {row['mos']}",
        f".lib {MODELS}/cornerRES.lib res_{row['passive']}",
        f".lib {MODELS}/cornerCAP.lib cap_{row['passive']}",
        f".temp {row['temp']}",
        f".param vdd={row['vdd']}",
    ])
    cells = "\n".join(f".include {spice.ROOT / 'blocks' / cell}.sp" for cell in ("ref_rx", "bbpd"))
    return {"name": name, "vdd": row["vdd"], "temp": row["temp"]}, header, cells


# ---- period table -----------------------------------------------------------
def synthetic_rows():
    return [(c, f, SYNTHETIC_T0_PS / (1 + COARSE_GAIN * c) * (1 + FINE_GAIN * f))
            for c in range(16) for f in range(64)]


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["c", "f", "period_ps"])
        for c, f, period in rows:
            writer.writerow([c, f, f"{period:.4f}"])


def read_table(path):
    """Periods in ps by (c, f), with the codes left out filled as the model fills them."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != ["c", "f", "period_ps"]:
        raise ValueError(f"{path}: no header c,f,period_ps")
    table = np.full((16, 64), np.nan)
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != 3:
            raise ValueError(f"{path}: row {number} has {len(row)} fields")
        c, f, period = int(row[0]), int(row[1]), float(row[2])
        if not (0 <= c <= 15 and 0 <= f <= 63 and period > 0):
            raise ValueError(f"{path}: row {number} out of range")
        table[c, f] = period

    # linear between measured codes, extended from the two end codes
    for c in range(16):
        codes = np.flatnonzero(np.isfinite(table[c]))
        if codes.size < 2:
            raise ValueError(f"{path}: band {c} has {codes.size} codes, 2 needed")
        for f in np.flatnonzero(~np.isfinite(table[c])):
            a = min(max(np.searchsorted(codes, f) - 1, 0), codes.size - 2)
            low, high = codes[a], codes[a + 1]
            slope = (table[c, high] - table[c, low]) / (high - low)
            table[c, f] = table[c, low] + (f - low) * slope
    return table


def lock_code(table, period_ps, dither_lsb):
    """(coarse, integral code) of the mean period nearest period_ps.

    Of the bands that hold the period with room for the slow preset, the one
    whose lock code lies nearest mid-band is taken."""
    best = None
    for c in range(16):
        step = np.append(np.diff(table[c]), table[c, 63] - table[c, 62])
        fine = np.repeat(np.arange(64), 16)
        frac = np.tile(np.arange(16), 64)
        mean = table[c, fine] + frac / 16 * dither_lsb * step[fine]
        icode = int(np.argmin(np.abs(mean - period_ps)))
        miss = abs(mean[icode] - period_ps)
        inside = miss < dither_lsb * step[fine[icode]] / 16 and icode + CODE_OFFSET <= 1023
        if inside and (best is None or abs(icode - 512) < abs(best[1] - 512)):
            best = (c, icode, mean[icode])
    if best is None:
        raise spice.SpiceError(f"no band of the table holds {period_ps:.2f} ps")
    return best


# ---- logic ------------------------------------------------------------------
def compile_cosim(folder, coarse, icode, table, dither_lsb, latency_ps, divider_delay_ps,
                  divider_stopped):
    sources = [spice.ROOT / path for path in SOURCES]
    for path in sources:
        if not path.is_file():
            raise spice.SpiceError(f"source missing: {path}")
    vvp = folder / "loop_behav.vvp"
    settings = {"COARSE": coarse, "ICODE": icode, "NDIV": NDIV, "TABLE": f'"{table}"',
                "DITHER_LSB": dither_lsb, "LATENCY_PS": latency_ps,
                "DIVIDER_DELAY_PS": divider_delay_ps, "DIVIDER_STOPPED": int(divider_stopped)}
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", COSIM_TOP]
    command += [f"-P{COSIM_TOP}.{name}={value}" for name, value in settings.items()]
    command += [str(path) for path in sources]
    proc = subprocess.run(command, capture_output=True, text=True)
    if proc.returncode != 0:
        raise spice.SpiceError("iverilog failed:\n" + proc.stdout + proc.stderr)
    return vvp


# ---- reference --------------------------------------------------------------
def reference_pwl(rises, vdd):
    """Rail-to-rail pulses, each high for half the gap to the next rise."""
    points = [(0.0, 0.0)]
    gaps = np.diff(rises).tolist() + [T_REF]
    for rise, gap in zip(rises, gaps):
        for time_s, level in ((rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd),
                              (rise + gap / 2 - REF_EDGE / 2, vdd),
                              (rise + gap / 2 + REF_EDGE / 2, 0.0)):
            points.append((time_s, level))
    return " ".join(f"{t:.9e} {v:.4g}" for t, v in points)


# ---- deck -------------------------------------------------------------------
DECK = """\
* fretick loop on the behavioural DCO and divider, {corner}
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

* ---- transistor blocks ------------------------------------------------------
Xrx       ref_pad  ref_clk  vdda 0 ref_rx
Xpd       ref_clk  div_clk  late vdda 0 bbpd

* ---- loads of ref_clk: the DCO's restart flop and the logic's clock pin -----
Xrestart  restart_b  ref_clk  vddd 0 sg13g2_inv_1
Xclock    clock_b    ref_clk  vddd 0 sg13g2_inv_1
Cwref     ref_clk    0        20f                     $ wire estimate

* ---- logic, DCO and divider -------------------------------------------------
* One threshold for both directions, because an input between in_low and
* in_high reads as unknown and clocks the logic twice on every edge.
Asense    [ref_clk late] [ref_d late_d] sense
.model sense adc_bridge(in_low={threshold} in_high={threshold} rise_delay=1e-12 fall_delay=1e-12)
* The co-simulation's output delay is set above the largest time step, so
* that a divided edge never cuts a step. A cut step can bring an input edge
* in before the logic's own time, which Icarus reports as a time reversal.
Aloop     [late_d ref_d] [d_run d_div] loop
.model loop d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay={cosim_delay})
Adrive    [d_run d_div] [run l_div] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise={bridge_edge} t_fall={bridge_edge})

* div_clk reaches the detector through a kit buffer, as from the divider's
* own output stage
Xdivout   div_clk  l_div  vddd 0 sg13g2_buf_1
Cwdiv     div_clk  0      5f                          $ wire estimate

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
save v(ref_clk) v(div_clk) v(late) v(run)
tran {tstep} {tstop} 0 {tmax}
wrdata {waves} v(ref_clk) v(div_clk) v(late) v(run)
rusage totiter traniter tranpoints
.endc
.end
"""


def build_deck(corner, header, cells, vvp, rises, tstop, name, steps):
    vdd = corner["vdd"]
    step = T_REF / NDIV / steps
    return DECK.format(
        corner=corner["name"], header=header, cells=cells, stdcells=spice.stdcell_netlist(),
        vdd=vdd, threshold=vdd / 2, ref_pwl=reference_pwl(rises, vdd), vvp=vvp,
        cosim_delay=f"{2 * step:.3e}", bridge_edge=f"{BRIDGE_EDGE:.3e}",
        tstep=f"{step:.4e}", tstop=f"{tstop:.6e}", tmax=f"{step:.4e}", waves=f"{name}.txt")


def simulate(corner, header, cells, folder, vvp, rises, tstop, name, steps):
    deck = build_deck(corner, header, cells, vvp, rises, tstop, name, steps)
    wall = time.time()
    log = spice.run(deck, folder, name, timeout=3600)
    data = waves.read_wrdata(folder / f"{name}.txt")

    # ngspice can write one time point twice, which no crossing search takes
    keep = np.append(np.diff(data["time"]) > 0, True)
    return {key: vector[keep] for key, vector in data.items()}, log, time.time() - wall


# ---- figures ----------------------------------------------------------------
def rising(data, net, vdd):
    return edges.crossings(data["time"], data[f"v({net})"], vdd / 2, rising=True)


def start_edges(data, vdd, rises):
    """Release edge at the source and at ref_clk, and the first divided edge."""
    run_up = rising(data, "run", vdd)
    if len(run_up) == 0:
        raise spice.SpiceError("run never rose")
    release = min((r for r in rises if r > run_up[0]), default=None)
    if release is None:
        raise spice.SpiceError("no reference edge after run rose")
    clock = [t for t in rising(data, "ref_clk", vdd) if t > release - REF_EDGE]
    divided = [t for t in rising(data, "div_clk", vdd) if t > release]
    if not clock or not divided:
        raise spice.SpiceError("no ref_clk or divided edge after the release")
    return release, clock[0], divided[0]


def osc_rises(path):
    with open(path) as handle:
        lines = handle.read().split("\n")
    if not lines or lines[0].split() != ["osc_rise_fs", "dith"]:
        raise spice.SpiceError(f"{path}: no osc edge record")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        raise spice.SpiceError(f"{path}: fewer than 2 osc edges")
    record = np.array(rows, dtype=float)
    return record[:, 0] * 1e-15, record[:, 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="period_table.csv of the DCO bench (default synthetic)")
    parser.add_argument("--dither-lsb", type=float, default=DITHER_LSB)
    parser.add_argument("--latency-ps", type=float, default=LATENCY_PS)
    parser.add_argument("--divider-delay-ps", type=float, default=DIVIDER_DELAY_PS)
    parser.add_argument("--divider-stopped", type=int, choices=(0, 1), default=DIVIDER_STOPPED,
                        help="div_clk's level while run is low")
    parser.add_argument("--corner", choices=sorted(HAND_CORNERS), default="typ",
                        help="corner written by hand when signoff sets none")
    parser.add_argument("--folder", help="run folder when signoff sets none")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--steps", type=int, default=STEPS, help="time steps a DCO cycle")
    args = parser.parse_args()

    # corner
    if os.environ.get("SIGNOFF_HEADER"):
        corner = spice.corner()
        header, cells = spice.header_lines(), spice.netlist_lines()
        folder = spice.run_dir()
    else:
        corner, header, cells = hand_corner(args.corner)
        folder = pathlib.Path(args.folder or spice.ROOT / "build" / "loop_behav" / corner["name"])
        folder.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    folder = folder.resolve()

    # table and codes
    if args.table:
        table_path = pathlib.Path(args.table).resolve()
        print(f"# table {table_path}")
    else:
        table_path = folder / "period_table.csv"
        write_table(table_path, synthetic_rows())
        print("# table synthetic")
    table = read_table(table_path)
    coarse, icode, lock_period = lock_code(table, T_REF / NDIV * 1e12, args.dither_lsb)
    preset = icode + CODE_OFFSET
    print(f"coarse_code = {coarse}")
    print(f"lock_icode = {icode}")
    print(f"preset_icode = {preset}")
    print(f"lock_period_ps = {lock_period:.3f}")
    vvp = compile_cosim(folder, coarse, preset, table_path, args.dither_lsb, args.latency_ps,
                        args.divider_delay_ps, args.divider_stopped)

    # open-loop start: release edge and first divided edge
    first = 2 * REF_EDGE
    rises = [first + k * T_REF for k in range(RELEASE_EDGE + 2)]
    tstop = rises[RELEASE_EDGE] + 1.3 * T_REF
    data, _, start_wall = simulate(corner, header, cells, folder / "start", vvp, rises, tstop,
                                   "start", args.steps)
    release, clock, divided = start_edges(data, vdd, rises)
    print(f"start_wall_s = {start_wall:.0f}")

    # closed loop: first compared ref_clk edge PHASE_START before the divided edge
    compare = divided - PHASE_START - (clock - release)
    rises = [r for r in rises if r <= release] + [compare + k * T_REF for k in range(args.cycles)]
    tstop = rises[-1] + 2e-9
    data, log, wall = simulate(corner, header, cells, folder, vvp, rises, tstop, "loop",
                              args.steps)

    ref = rising(data, "ref_clk", vdd)
    ref = ref[ref > clock + T_REF / 4]
    div = rising(data, "div_clk", vdd)
    errors, ref_matched = phase.phase_errors(ref, div, T_REF)
    np.savetxt(folder / "phase_error.txt", np.column_stack([ref_matched, errors]),
               header="reference_edge_s phase_error_s")
    means = np.convolve(errors, np.ones(4) / 4, mode="valid")
    for cycle, error in enumerate(errors, start=1):
        mean = f"{means[cycle - 4] * 1e12:8.1f}" if cycle >= 4 else "       -"
        print(f"# cycle {cycle:3d}  error_ps {error * 1e12:8.1f}  mean4_ps {mean}")

    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"compared_cycles = {len(errors)}")
    print(f"final_mean_error_ps = {means[-1] * 1e12:.2f}")
    print(f"loop_wall_s = {wall:.0f}")
    counts = spice.values(log)
    if "tranpoints" in counts:
        print(f"loop_points = {counts['tranpoints']:.0f}")

    # cycle-to-cycle jitter of the behavioural osc over the last cycles
    osc, dith = osc_rises(folder / "osc_edges.txt")
    span_to = ref_matched[-1]
    span_from = span_to - JITTER_SPAN * T_REF
    print(f"cc_jitter_pp_ps = {jitter.cc_jitter_pp(osc, span_from, span_to) * 1e12:.3f}")
    inside = (osc >= span_from) & (osc < span_to)
    print(f"dither_cycles = {int(dith[inside].sum())}")
    if len(errors) < args.cycles:
        raise spice.SpiceError(f"{len(errors)} of {args.cycles} reference cycles compared")
    print(f"lock_cycles = {phase.lock_cycle(errors)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, phase.LockError, ValueError) as exc:
        print(f"loop_behav failed: {exc}", file=sys.stderr)
        sys.exit(1)
