# ----------------------------------------------------------------------------
# test_behavioural.py    tests of the behavioural DCO, dither gate and divider
# ----------------------------------------------------------------------------
import pathlib
import subprocess

import numpy as np
import pytest

ROOT    = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ([ROOT / "behavioural" / name for name in ("dco.sv", "dither_gate.sv")]
           + [ROOT / "model" / name for name in ("model_files.sv", "model_divider.sv")])

FS         = 1e-15
T_REF      = 25e-9
RUN_RISE   = 30e-9      # the ring is released at the reference rise at 37.5 ns
RELEASE    = 37.5e-9
LATENCY    = 200e-12    # defaults of the models
DELAY      = 150e-12

pytestmark = pytest.mark.usefixtures("icarus")

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
# dith is taken from the dither gate, or forced high for the one cycle that
# begins at osc rise number DITH_AT. RESTART drops run for 20 ns at 120 ns.
BENCH = """\
`timescale 1fs/1fs
module bench;
    parameter int COARSE  = 7;
    parameter int FINE    = 32;
    parameter int FRAC    = 0;
    parameter int P       = 4;
    parameter int DITH_AT = -1;
    parameter int RESTART = 0;
    parameter int REALIGN = 0;
    parameter int STOPPED = 1;
    parameter     TABLE   = "";

    logic       ref_clk = 1'b0;
    logic       run     = 1'b0;
    logic       forced  = 1'b0;
    logic [3:0] coarse  = 4'(COARSE);
    logic [5:0] fine    = 6'(FINE);
    logic [3:0] frac    = 4'(FRAC);
    logic [3:0] p       = 4'(P);
    logic       realign = 1'b0;
    wire        gated;
    wire        dith = (DITH_AT >= 0) ? forced : gated;
    wire        osc;
    wire        div_clk;

    behavioural_dither_gate gate (.osc(osc), .fine_in(fine), .frac_in(frac), .load(1'b0),
                                  .run(run), .f(), .dith(gated));
    behavioural_dco #(.TABLE(TABLE)) dco (.coarse(coarse), .fine(fine), .dith(dith),
                                          .run(run), .ref_clk(ref_clk), .osc(osc));
    model_divider #(.DELAY_PS(150.0), .STOPPED(STOPPED)) divider (
        .osc(osc), .p(p), .run(run), .realign(realign), .ref_late(ref_clk), .div_clk(div_clk));

    always #12500000 ref_clk = !ref_clk;

    int rises = 0;
    always @(posedge osc) begin
        $display("osc %0d", $time);
        forced <= #50000 (rises == DITH_AT);
        rises = rises + 1;
    end
    always @(posedge div_clk) if ($time > 0) $display("div_rise %0d", $time);
    always @(negedge div_clk) if ($time > 0) $display("div_fall %0d", $time);
    initial #1 $display("div_start %0d", div_clk);

    initial begin
        #30000000 run = 1'b1;
        if (RESTART) begin
            #90000000 run = 1'b0;
            #20000000 run = 1'b1;
        end
        // a realign pulse over the fall at 100 ns, released by the rise at
        // 112.5 ns and low again before the fall at 125 ns
        if (REALIGN) begin
            #69000000 realign = 1'b1;
            #25000000 realign = 1'b0;
        end
        #240000000 $finish;
    end
endmodule
"""


def simulate(folder, **parameters):
    """Edge times in seconds by kind, from one Icarus run of the bench."""
    bench = folder / "bench.sv"
    bench.write_text(BENCH)
    vvp = folder / "bench.vvp"
    overrides = []
    for name, value in parameters.items():
        text = f'"{value}"' if isinstance(value, (str, pathlib.Path)) else str(value)
        overrides.append(f"-Pbench.{name}={text}")
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "bench", *overrides, str(bench),
                    *map(str, SOURCES)], check=True, capture_output=True, text=True)
    proc = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True)
    if proc.returncode != 0:
        raise RuntimeError(proc.stdout + proc.stderr)
    found = {"osc": [], "div_rise": [], "div_fall": [], "div_start": []}
    for line in proc.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in found:
            found[fields[0]].append(int(fields[1]) * FS)
    return {kind: np.array(times) for kind, times in found.items()}


def synthetic(c, f):
    return 1777e-12 / (1 + 0.07 * c) * (1 + 0.0015 * f)


# ----------------------------------------------------------------------------
# DCO
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("c, f", [(7, 32), (3, 10), (12, 60)])
def test_synthetic_period_at_code(tmp_path, c, f):
    edges = simulate(tmp_path, COARSE=c, FINE=f)
    np.testing.assert_allclose(np.diff(edges["osc"]), synthetic(c, f), atol=2 * FS)


def test_higher_coarse_is_faster_and_higher_fine_slower(tmp_path):
    base = np.diff(simulate(tmp_path, COARSE=7, FINE=32)["osc"]).mean()
    faster = np.diff(simulate(tmp_path, COARSE=8, FINE=32)["osc"]).mean()
    slower = np.diff(simulate(tmp_path, COARSE=7, FINE=33)["osc"]).mean()
    assert faster < base < slower


def test_restart_latency_after_first_reference_rise(tmp_path):
    edges = simulate(tmp_path)
    assert edges["osc"][0] == pytest.approx(RELEASE + LATENCY, abs=2 * FS)


def test_osc_is_held_while_run_is_low(tmp_path):
    edges = simulate(tmp_path, RESTART=1)
    osc = edges["osc"]
    assert not np.any((osc > 120e-9) & (osc < 162.5e-9))
    second = osc[osc > 150e-9][0]
    assert second == pytest.approx(162.5e-9 + LATENCY, abs=2 * FS)


def write_table(path, rows):
    path.write_text("c,f,period_ps\n" + "".join(f"{c},{f},{p:.4f}\n" for c, f, p in rows))
    return path


def test_table_codes_and_interpolation(tmp_path):
    rows = [(c, f, 1000.0 + 10 * c + 2 * f) for c in range(16) for f in (0, 63)]
    rows.append((5, 20, 1200.0))
    table = write_table(tmp_path / "period_table.csv", rows)

    measured = np.diff(simulate(tmp_path, TABLE=table, COARSE=5, FINE=20)["osc"]).mean()
    assert measured == pytest.approx(1200e-12, abs=2 * FS)

    between = 1050.0 + (1200.0 - 1050.0) * 10 / 20
    measured = np.diff(simulate(tmp_path, TABLE=table, COARSE=5, FINE=10)["osc"]).mean()
    assert measured == pytest.approx(between * 1e-12, abs=2 * FS)

    ends = 1000.0 + 90 + 2 * 40
    measured = np.diff(simulate(tmp_path, TABLE=table, COARSE=9, FINE=40)["osc"]).mean()
    assert measured == pytest.approx(ends * 1e-12, abs=2 * FS)


@pytest.mark.parametrize("text", [
    "",
    "c,f,period_ps\n",
    "code,fine,period\n7,32,1250.0\n",
    "c,f,period_ps\n7,32,abc\n",
    "c,f,period_ps\n16,0,1250.0\n",
])
def test_missing_or_garbled_table_fails(tmp_path, text):
    table = tmp_path / "period_table.csv"
    table.write_text(text)
    with pytest.raises(RuntimeError):
        simulate(tmp_path, TABLE=table)


def test_absent_table_fails(tmp_path):
    with pytest.raises(RuntimeError, match="cannot open"):
        simulate(tmp_path, TABLE=tmp_path / "none.csv")


# ----------------------------------------------------------------------------
# Dither
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("f", [32, 63])
def test_dither_adds_one_local_fine_step_for_one_cycle(tmp_path, f):
    periods = np.diff(simulate(tmp_path, COARSE=7, FINE=f, DITH_AT=5)["osc"])
    step = synthetic(7, f + 1) - synthetic(7, f) if f < 63 else synthetic(7, 63) - synthetic(7, 62)
    expected = np.full(periods.size, synthetic(7, f))
    expected[5] += step
    np.testing.assert_allclose(periods, expected, atol=2 * FS)


@pytest.mark.parametrize("frac", [0, 1, 5, 15])
def test_dither_gate_carries_frac_of_16_cycles(tmp_path, frac):
    periods = np.diff(simulate(tmp_path, COARSE=7, FINE=32, FRAC=frac)["osc"])
    long = periods > synthetic(7, 32) + 0.5 * (synthetic(7, 33) - synthetic(7, 32))
    for start in range(0, periods.size - 16, 16):
        assert np.count_nonzero(long[start:start + 16]) == frac


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------
DELAY_BENCH = """\
`timescale 1fs/1fs
module only;
    logic osc = 1'b0;
    wire  div_clk;
    model_divider #(DIVIDER_OVERRIDES) divider (.osc(osc), .p(4'd4), .run(1'b1),
                                               .realign(1'b0), .ref_late(1'b0),
                                               .div_clk(div_clk));
    initial #1000 $finish;
endmodule
"""


@pytest.mark.parametrize("overrides", ["", '.PARAMS("p.txt"), .DELAY_PS(150.0)', ".DELAY_PS(-5.0)"])
def test_divider_delay_from_exactly_one_source(tmp_path, overrides):
    # the model reads its delay from the parameter file and the settling run
    # gives it directly; neither, both or a negative one stop the run
    (tmp_path / "p.txt").write_text("divider_delay_ps = 150\n")
    bench = tmp_path / "only.sv"
    text = DELAY_BENCH.replace("#(DIVIDER_OVERRIDES) ", f"#({overrides}) " if overrides else "")
    bench.write_text(text)
    vvp = tmp_path / "only.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "only", str(bench),
                    *map(str, SOURCES)], check=True, capture_output=True, text=True)
    proc = subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode != 0 or "FATAL" in proc.stdout + proc.stderr
    assert "model_divider" in proc.stdout + proc.stderr


@pytest.mark.parametrize("p", [0, 1, 4, 8])
def test_divider_counts_n(tmp_path, p):
    n = 16 + p
    edges = simulate(tmp_path, COARSE=7, FINE=32, P=p)
    osc, rise, fall = edges["osc"], edges["div_rise"], edges["div_fall"]
    assert rise.size >= 5
    np.testing.assert_allclose(rise, osc[n::n][:rise.size] + DELAY, atol=2 * FS)
    np.testing.assert_allclose(np.diff(rise), n * synthetic(7, 32), atol=4 * FS)
    high = fall[fall > rise[0]][:rise.size - 1] - rise[:-1]
    np.testing.assert_allclose(high / np.diff(rise), 0.5, atol=1e-6)


@pytest.mark.parametrize("stopped", [1, 0])
def test_divider_restarts_from_its_held_count(tmp_path, stopped):
    edges = simulate(tmp_path, RESTART=1, P=4, STOPPED=stopped)
    osc, rise, fall = edges["osc"], edges["div_rise"], edges["div_fall"]
    start = osc[osc > 150e-9][0]
    first = rise[rise > 150e-9][0]
    assert first == pytest.approx(start + 20 * synthetic(7, 32) + DELAY, abs=4 * FS)
    # one delay after run falls at 120 ns, div_clk is at the stopped level
    stop = 120e-9 + DELAY + 2 * FS
    last_rise, last_fall = rise[rise < stop].max(), fall[fall < stop].max()
    assert (last_rise > last_fall) == bool(stopped)
    assert not np.any((rise > 120e-9 + DELAY + 2 * FS) & (rise < start))
    # held high, it falls once N / 2 cycles after the restart, before the first rise
    falls = fall[(fall > 120e-9 + DELAY + 2 * FS) & (fall < first)]
    if stopped:
        assert falls == pytest.approx([start + 10 * synthetic(7, 32) + DELAY], abs=4 * FS)
    else:
        assert falls.size == 0


@pytest.mark.parametrize("stopped", [1, 0])
def test_divider_holds_its_stopped_level_from_time_zero(tmp_path, stopped):
    edges = simulate(tmp_path, P=4, STOPPED=stopped)
    assert edges["div_start"].tolist() == [stopped * FS]
    rise, fall = edges["div_rise"], edges["div_fall"]
    # the first divided rise is N cycles after the release either way; the
    # fall before it comes only from the level high
    before = fall[fall < rise[0]]
    assert before.size == stopped


@pytest.mark.parametrize("overrides", ['.DELAY_PS(150.0)', '.DELAY_PS(150.0), .STOPPED(2)',
                                       '.PARAMS("p.txt")'])
def test_divider_stopped_level_given_and_0_or_1(tmp_path, overrides):
    # the settling run gives the level with the delay; the parameter file
    # must hold it beside the delay
    (tmp_path / "p.txt").write_text("divider_delay_ps = 150\n")
    bench = tmp_path / "only.sv"
    bench.write_text(DELAY_BENCH.replace("#(DIVIDER_OVERRIDES) ", f"#({overrides}) "))
    vvp = tmp_path / "only.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "only", str(bench),
                    *map(str, SOURCES)], check=True, capture_output=True, text=True)
    proc = subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode != 0 or "FATAL" in proc.stdout + proc.stderr


def test_divider_realign_restarts_at_an_osc_fall(tmp_path):
    # The count restarts at the first osc fall after the ref_late rise at
    # 112.5 ns, and the rise after that fall is the first of N = 20.
    period = synthetic(7, 32)
    edges = simulate(tmp_path, REALIGN=1, P=4)
    osc, rise = edges["osc"], edges["div_rise"]
    falls = osc + period / 2
    restart = falls[falls > 112.5e-9][0]
    counted = osc[osc > restart][0]
    first = rise[rise > 112.5e-9][0]
    assert first == pytest.approx(counted + 19 * period + DELAY, abs=4 * FS)
    # no divided rise while the count is held
    assert not np.any((rise > 100e-9 + DELAY) & (rise < 112.5e-9))


# ----------------------------------------------------------------------------
# Table and lock code of the loop bench
# ----------------------------------------------------------------------------
def test_bench_table_fills_as_the_model(tmp_path):
    from benches import loop_behav
    rows = [(c, f, 1000.0 + 10 * c + 2 * f) for c in range(16) for f in (0, 63)]
    rows.append((5, 20, 1200.0))
    table = loop_behav.read_table(write_table(tmp_path / "period_table.csv", rows))
    assert table[5, 20] == pytest.approx(1200.0)
    assert table[5, 10] == pytest.approx(1125.0)
    assert table[5, 40] == pytest.approx(1200.0 + (1176.0 - 1200.0) * 20 / 43)
    assert table[9, 40] == pytest.approx(1170.0)


@pytest.mark.parametrize("text", ["", "c,f,period_ps\n", "c,f\n7,32\n",
                                  "c,f,period_ps\n7,32,abc\n", "c,f,period_ps\n16,0,1250\n"])
def test_bench_table_missing_or_garbled_fails(tmp_path, text):
    from benches import loop_behav
    path = tmp_path / "period_table.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        loop_behav.read_table(path)


def test_bench_lock_code_of_the_synthetic_table(tmp_path):
    from benches import loop_behav
    path = tmp_path / "period_table.csv"
    loop_behav.write_table(path, loop_behav.synthetic_rows())
    table = loop_behav.read_table(path)

    # T(7, 32) = 1249.863 ps and the step there is 1.789 ps, so 1250 ps needs
    # 0.137 / 1.789 * 16 = 1.2 sixteenths: integral code 32 * 16 + 1
    coarse, icode, period = loop_behav.lock_code(table, 1250.0, 1.0)
    assert (coarse, icode) == (7, 513)
    step = synthetic(7, 33) - synthetic(7, 32)
    assert period == pytest.approx((synthetic(7, 32) + step / 16) * 1e12)

    # 1000 ps lies near fine 24 of band 12 and fine 50 of band 13, and the
    # code nearer mid-band is taken
    coarse, icode, _ = loop_behav.lock_code(table, 1000.0, 1.0)
    assert (coarse, icode // 16) == (12, 23)


def test_bench_lock_code_outside_every_band_fails(tmp_path):
    from benches import loop_behav, spice
    path = tmp_path / "period_table.csv"
    loop_behav.write_table(path, loop_behav.synthetic_rows())
    with pytest.raises(spice.SpiceError):
        loop_behav.lock_code(loop_behav.read_table(path), 2000.0, 1.0)


# ----------------------------------------------------------------------------
# Code register of the dither gate
# ----------------------------------------------------------------------------
REGISTER_BENCH = """
`timescale 1fs/1fs
module register_bench;
    logic       osc  = 1'b0;
    logic       run  = 1'b0;
    logic       load = 1'b0;
    logic [5:0] fine = 6'd31;
    wire  [5:0] f;
    wire        dith;
    int         rises = 0;

    behavioural_dither_gate gate (.osc(osc), .fine_in(fine), .frac_in(4'd0), .load(load),
                                  .run(run), .f(f), .dith(dith));

    initial begin
        #1000000 run = 1'b1;
        #1000000 forever begin
            osc = 1'b1;
            #625000 osc = 1'b0;
            #625000;
        end
    end

    always @(posedge osc) begin
        rises = rises + 1;
        #1 $display("rise %0d f %0d", rises, f);
    end

    // code and toggle together, 300 ps after the fourth rise
    initial begin
        #500000 fine = 6'd40;
        wait (rises == 4);
        #300000 fine = 6'd32;
        load = 1'b1;
        wait (rises == 12);
        #300000 fine = 6'd20;
        wait (rises == 16);
        $finish;
    end
endmodule
"""


def register_rises(folder):
    bench = folder / "register.sv"
    bench.write_text(REGISTER_BENCH)
    vvp = folder / "register.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "register_bench", str(bench),
                    str(ROOT / "behavioural/dither_gate.sv")], check=True, capture_output=True)
    proc = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True,
                          check=True)
    return {int(w[1]): int(w[3]) for w in (line.split() for line in proc.stdout.splitlines())
            if len(w) == 4 and w[0] == "rise"}


def test_code_register_follows_the_code_while_stopped(tmp_path):
    # 40 was set while stopped, so the first rise already runs at it
    assert register_rises(tmp_path)[1] == 40


def test_code_register_changes_at_the_third_rise_after_a_toggle(tmp_path):
    # the transistor gate's bank moves on the third osc rise after the toggle
    f = register_rises(tmp_path)
    assert [f[k] for k in range(1, 8)] == [40, 40, 40, 40, 40, 40, 32]


def test_code_register_ignores_a_code_without_a_toggle(tmp_path):
    f = register_rises(tmp_path)
    assert all(f[k] == 32 for k in range(7, 16))
