# ----------------------------------------------------------------------------
# test_rtl.py    lint, compile and stand-in runs of the logic
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

ROOT    = pathlib.Path(__file__).resolve().parent.parent
RTL     = sorted((ROOT / "rtl").glob("fretick_*.sv"))
WRAPPER = ROOT / "benches/loop_cosim.sv"
STANDIN = ROOT / "tests/cases/rtl_cosim_tb.sv"
REGS_TB = ROOT / "tests/cases/rtl_regs_tb.sv"

sys.path.insert(0, str(ROOT / "model/tune"))
import run_tune                                              # noqa: E402

# tuned reset values: (kp, ki), (run, window, changes), (kp, ki, length), (kp, ki, m_log2)
ACQUIRE      = (25, 2)
LEAVE        = (8, 8, 3)
INTERMEDIATE = (8, 2, 8)
TRACK        = (3, 1, 0)

needs_icarus = pytest.mark.usefixtures("icarus")
needs_verilator = pytest.mark.usefixtures("verilator")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def compile_icarus(folder, sources, tops, parameters=None):
    vvp = folder / "sim.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(vvp)]
    for top in tops:
        command += ["-s", top]
    for name, value in (parameters or {}).items():
        command.append(f"-Pfretick_cosim.{name}={value}")
    proc = subprocess.run(command + [str(path) for path in sources], capture_output=True,
                          text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert proc.stderr.strip() == "", proc.stderr
    return vvp


def run_standin(tmp_path, pattern, falls, unknown=False, **parameters):
    """Falls of the stand-in as dicts, and the wrapper's trace lines."""
    vvp = compile_icarus(tmp_path, RTL + [WRAPPER, STANDIN], ["rtl_cosim_tb", "fretick_cosim"],
                         parameters)
    command = ["vvp", "-n", str(vvp), f"+pattern={pattern}", f"+falls={falls}"]
    proc = subprocess.run(command + (["+unknown"] if unknown else []), capture_output=True,
                          text=True, cwd=tmp_path, timeout=60)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    rows = []
    for line in proc.stdout.splitlines():
        words = line.split()
        if words[:1] != ["fall"]:
            continue
        bits = words[2:7]
        assert all(set(b) <= {"0", "1"} for b in bits), f"unknown output: {line}"
        run, p, coarse, fine, frac = (int(b, 2) for b in bits)
        rows.append(dict(time=float(words[1]), run=run, p=p, coarse=coarse, fine=fine,
                         frac=frac, out=16 * fine + frac, window=int(words[7])))
    assert len(rows) == falls
    trace = (tmp_path / "logic_trace.txt").read_text().splitlines()
    return rows, trace


def clamp(value):
    return min(1023, max(0, value))


def reference(icode, pattern):
    """(I, P, out, gear after the window) for each decision, from the documented rules."""
    values = {0: (*ACQUIRE, 0), 1: INTERMEDIATE[:2] + (0,), 2: TRACK}
    run_limit, window, changes_needed = LEAVE
    integral, gear, windows, run, count, total = icode, 0, 0, 0, 0, 0
    history, rows = [], []
    for decision in pattern:
        late = decision == "L"
        kp, ki, m_log2 = values[gear]
        sign = -1 if late else 1

        # integral every 2**m_log2 windows, ties move nothing
        total += sign
        count += 1
        step = 0
        if count >= 1 << m_log2:
            step = ki * ((total > 0) - (total < 0))
            count, total = 0, 0
        integral = clamp(integral + step)
        kick = kp * sign
        out = clamp(integral + kick)

        # gear for the next window
        turned = bool(history) and late != history[0]
        latest = [late] + history
        changes = sum(1 for i in range(min(window, len(latest)) - 1) if latest[i] != latest[i + 1])
        repeated = len(history) >= 2 and late == history[0] and history[0] != history[1]
        if gear == 0 and ((turned and run_limit and run >= run_limit)
                          or changes >= changes_needed):
            gear, windows = 1, 1
        elif gear == 1:
            if windows >= INTERMEDIATE[2] and repeated:
                gear = 2
            else:
                windows += 1
        run = 1 if turned else min(run + 1, 15)
        history = latest[:7]
        rows.append((integral, kick, out, gear))
    return rows


def loop_rows(rows):
    """Falls from the first real comparison on."""
    return [row for row in rows if row["window"] >= 1]


# ----------------------------------------------------------------------------
# Lint and compile
# ----------------------------------------------------------------------------
@needs_verilator
def test_verilator_lint_is_clean():
    proc = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "fretick_logic"]
                          + [str(path) for path in RTL], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    assert "%Warning" not in proc.stderr and "%Error" not in proc.stderr


@needs_icarus
def test_icarus_compiles_logic_and_wrapper(tmp_path):
    assert {path.stem for path in RTL} >= {"fretick_logic", "fretick_regs", "fretick_gears",
                                            "fretick_loop_filter", "fretick_lock_detect",
                                            "fretick_div_counter"}
    compile_icarus(tmp_path, RTL + [WRAPPER], ["fretick_cosim"],
                   dict(COARSE=7, ICODE=544, NDIV=24))


@needs_icarus
def test_missing_source_fails(tmp_path):
    with pytest.raises(AssertionError):
        compile_icarus(tmp_path, RTL + [tmp_path / "absent.sv"], ["fretick_logic"])


# ----------------------------------------------------------------------------
# Wrapper writes and release
# ----------------------------------------------------------------------------
@needs_icarus
def test_two_writes_at_reset_divider(tmp_path):
    rows, _ = run_standin(tmp_path, "", 5, COARSE=5, ICODE=700, NDIV=20)
    first, second, third = rows[:3]
    assert (first["coarse"], first["out"], first["run"], first["p"]) == (5, 700, 0, 4)
    assert (second["run"], second["window"]) == (1, -1)
    assert third["window"] == 0 and third["out"] == 700


@needs_icarus
def test_three_writes_with_divider(tmp_path):
    rows, _ = run_standin(tmp_path, "", 6, COARSE=3, ICODE=200, NDIV=23)
    assert (rows[0]["p"], rows[0]["coarse"], rows[0]["run"]) == (7, 8, 0)
    assert (rows[1]["coarse"], rows[1]["out"], rows[1]["run"]) == (3, 200, 0)
    assert rows[2]["run"] == 1 and rows[3]["window"] == 0


@needs_icarus
def test_release_decision_is_ignored(tmp_path):
    # the stand-in reads late at the release; an early first decision follows
    rows, _ = run_standin(tmp_path, "E", 5, COARSE=8, ICODE=512, NDIV=20)
    release = [row for row in rows if row["window"] == 0][0]
    first = loop_rows(rows)[0]
    assert release["out"] == 512
    assert first["out"] == 512 + 2 + 25


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------
@needs_icarus
def test_known_answer_late_moves_codes_down(tmp_path):
    rows, _ = run_standin(tmp_path, "LLLE", 7, COARSE=8, ICODE=512, NDIV=20)
    outs = [row["out"] for row in loop_rows(rows)[:4]]
    assert outs == [485, 483, 481, 533]
    assert (loop_rows(rows)[0]["fine"], loop_rows(rows)[0]["frac"]) == (30, 5)


@needs_icarus
def test_gears_follow_reference(tmp_path):
    pattern = "L" * 9 + "E" + "LLEE" * 3 + "LE" * 4 + "EELL" * 3 + "LLLE" * 2
    rows, trace = run_standin(tmp_path, pattern, len(pattern) + 4, COARSE=8, ICODE=600,
                              NDIV=20)
    expected = reference(600, pattern)
    got = loop_rows(rows)[:len(pattern)]
    assert [row["out"] for row in got] == [e[2] for e in expected]

    gears = [int(line.split()[7]) for line in trace[1:]]
    first = len(rows) - len(loop_rows(rows))
    assert gears[first:first + len(pattern)] == [e[3] for e in expected]
    # the E that ends the run of nine lates leaves acquisition
    assert [e[3] for e in expected[8:11]] == [0, 1, 1]
    assert 2 in gears


@needs_icarus
@pytest.mark.parametrize("icode, decision, limit", [(1020, "E", 1023), (3, "L", 0)])
def test_integral_saturates_without_wrapping(tmp_path, icode, decision, limit):
    pattern = decision * 10
    rows, trace = run_standin(tmp_path, pattern, 14, COARSE=8, ICODE=icode, NDIV=20)
    first = len(rows) - len(loop_rows(rows))
    outs = [row["out"] for row in loop_rows(rows)[:len(pattern)]]
    integrals = [int(line.split()[2]) for line in trace[1 + first:1 + first + len(pattern)]]
    assert outs[-1] == limit and integrals[-4:] == [limit] * 4
    assert all(min(icode, limit) <= value <= max(icode, limit) for value in integrals)


@needs_icarus
def test_trace_has_one_line_per_fall(tmp_path):
    rows, trace = run_standin(tmp_path, "LELE", 8, COARSE=8, ICODE=512, NDIV=20)
    assert trace[0].split() == ["time_ns", "late", "I", "P", "out", "fine", "frac", "gear",
                                "run"]
    assert len(trace) == 1 + len(rows)
    for line, row in zip(trace[1:], rows):
        words = line.split()
        assert float(words[0]) == pytest.approx(row["time"], abs=1e-3)
        assert int(words[4]) == row["out"] == 16 * int(words[5]) + int(words[6])
        assert int(words[8]) == row["run"]


@needs_icarus
def test_unknown_between_thresholds_clocks_once(tmp_path):
    pattern = "LLEELE"
    clean, _ = run_standin(tmp_path, pattern, 10, COARSE=8, ICODE=512, NDIV=22)
    banded, trace = run_standin(tmp_path, pattern, 10, unknown=True, COARSE=8, ICODE=512,
                                NDIV=22)
    assert len(trace) == 1 + len(banded)
    assert [row["out"] for row in banded] == [row["out"] for row in clean]
    assert [row["p"] for row in banded] == [row["p"] for row in clean]


# ----------------------------------------------------------------------------
# Registers
# ----------------------------------------------------------------------------
@needs_icarus
def test_registers(tmp_path):
    vvp = compile_icarus(tmp_path, RTL + [REGS_TB], ["rtl_regs_tb"])
    proc = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    reads, outputs = {}, {}
    for line in proc.stdout.splitlines():
        words = line.split()
        if words[0] == "read":
            reads[words[1]] = int(words[2], 16)
        elif words[0] == "outputs":
            outputs[words[1]] = dict(zip(words[2::2], (int(w) for w in words[3::2])))

    # reset values are the tuned ones
    assert reads["reset_0"] == 0x0000
    assert reads["reset_1"] == 20
    assert reads["reset_2"] == (8 << 10) | 512
    assert reads["reset_3"] == (ACQUIRE[1] << 6) | ACQUIRE[0]
    assert reads["reset_4"] == (LEAVE[2] << 8) | (LEAVE[1] << 4) | LEAVE[0]
    assert reads["reset_5"] == (INTERMEDIATE[2] << 8) | (INTERMEDIATE[1] << 6) | INTERMEDIATE[0]
    assert reads["reset_6"] == (TRACK[2] << 8) | (TRACK[1] << 6) | TRACK[0]
    assert reads["reset_8"] & 0x3FF == 0
    assert outputs["reset"] == dict(run=0, p=4, coarse=8, fine=32, frac=0)

    # N outside 16 to 24 is refused, flagged and the old value kept
    assert reads["n_25"] == 20 and reads["status_after_25"] & 0x8
    assert reads["status_cleared"] & 0x8 == 0
    assert reads["n_16"] == 16 and outputs["n_16"]["p"] == 0
    assert reads["n_24"] == 24 and outputs["n_24"]["p"] == 8
    assert reads["n_15"] == 24 and reads["status_after_15"] & 0x8

    # gear fields
    assert reads["acquire_ki_3"] == 0x00DE
    assert reads["acquire_valid"] == 0x005E
    assert reads["leave_window_9"] == reads["reset_4"]
    assert reads["leave_changes_3_of_3"] == reads["reset_4"]
    assert reads["leave_valid"] == 0x0265
    assert reads["intermediate_ki_3"] == 0x0AC6
    assert reads["intermediate_valid"] == 0x0A86
    assert reads["track_m_8"] == reads["reset_6"]
    assert reads["track_valid"] == 0x0241
    assert reads["status_after_gears"] & 0x8

    # one write presets coarse and the integral, a second runs and closes
    assert reads["codes"] == (11 << 10) | 300 == reads["out"]
    assert outputs["codes"] == dict(run=0, p=8, coarse=11, fine=300 >> 4, frac=300 & 15)
    assert reads["out_after_write"] == reads["out"]
    assert reads["control"] == 0x3
    assert reads["status_running"] & 0x280 == 0x280
    assert outputs["running"]["run"] == 1

    # further registers: reset values, refusals and sign extension
    assert all(reads[f"unused_{a:02x}"] == 0 for a in range(16, 32))
    assert reads["reset_7"] == (1 << 8) | (1 << 6) | 1
    assert reads["reset_b"] == (3 << 6) | 8
    assert reads["reset_c"] == (12 << 12) | (8 << 8) | (8 << 4) | 4
    assert reads["reset_d"] == 0
    assert reads["narrow_ki_0"] == reads["reset_7"]
    assert reads["narrow_m_8"] == reads["reset_7"]
    assert reads["narrow_valid"] == 0x0282
    assert reads["relock_valid"] == 0x00D0 == reads["relock_ki_0"]
    assert reads["lock_changes_0"] == reads["reset_c"] == reads["lock_loss_1"]
    assert reads["lock_valid"] == 0xF2F7
    assert reads["status_after_fields"] & 0x8
    assert reads["trim_negative"] == 0xFFF0 and reads["trim_positive"] == 0x007F
    assert reads["control_mode_3"] == 0x0003 and reads["status_mode_3"] & 0x8
    assert reads["status_cleared_again"] & 0x8 == 0
    assert reads["control_standby"] == 0x002B
    assert reads["status_standby"] & 0x180 == 0x100
    assert outputs["standby"]["run"] == 0


# ----------------------------------------------------------------------------
# Gear tuning sweep
# ----------------------------------------------------------------------------
def tuning_text(rows):
    lines = [" ".join(run_tune.COLUMNS)]
    lines += [" ".join(str(value) for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def test_tuning_parse_and_worst_in_both_orders():
    rows = [(0, 20, 1.5, "fast", 32, 312, 0, 22, 3.0, 6.0, 5.0),
            (1, 24, 1.5, "fast", 31, 312, 1, 31, 1.5, 3.0, 9.0),
            (2, 16, 1.5, "slow", 32, -312, 0, 57, 1.5, 3.0, 600.0)]
    for order in (rows, rows[::-1]):
        table = run_tune.worst_by_pairing(run_tune.parse(tuning_text(order)))
        assert table["fast late"]["lock"]["lock_cycle"] == 31
        assert table["fast late"]["c2c_max_ps"] == 3.0
        assert table["fast late"]["tail_mean_ps"] == 9.0
        assert table["slow early"]["missed"] == 1
    text, worst, mean = run_tune.report(run_tune.parse(tuning_text(rows)))
    assert worst == 57 and "worst_lock_cycle = none" in text
    # the locked mean leaves out the run without lock
    assert "worst_locked_mean_ps = 9.00" in text and mean == 9.0


def test_tuning_garbled_or_missing_output_fails():
    with pytest.raises(run_tune.TuneError):
        run_tune.parse("no header here\n1 2 3\n")
    with pytest.raises(run_tune.TuneError):
        run_tune.parse(" ".join(run_tune.COLUMNS) + "\n0 20 1.5 fast 32 312\n")
    with pytest.raises(run_tune.TuneError):
        run_tune.parse(" ".join(run_tune.COLUMNS) + "\n")


@needs_icarus
def test_tuned_gears_lock_within_30_cycles():
    assert run_tune.main([]) == 0


@needs_icarus
def test_leaving_acquisition_at_first_sign_change_misses_lock(capsys):
    # run rule off, one sign change in two decisions
    assert run_tune.main(["--leave", "120", "--ndiv", "20", "--parities", "1"]) == 1
    assert "worst_lock_cycle = none" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Sequences in the real-number loop
# ----------------------------------------------------------------------------
LOOP_TB = ROOT / "tests/cases/rtl_loop_tb.sv"
CASES   = ROOT / "tests/cases"
FIELDS  = ("state", "run", "pd", "realign", "coarse", "fine", "frac", "lock", "gear", "load",
           "phase", "status", "trim", "integral")

STATE_SEARCH, STATE_TRIM, STATE_CLOSED, STATE_FREEZE, STATE_STANDBY, STATE_ERROR = 2, 3, 4, 5, 6, 7
GEAR_INTERMEDIATE, GEAR_RELOCK = 1, 4
STATUS_ERR_CFG, STATUS_ERR_RANGE, STATUS_LOST = 0x8, 0x10, 0x20


@pytest.fixture(scope="module")
def loop_vvp(tmp_path_factory):
    return compile_icarus(tmp_path_factory.mktemp("loop"), RTL + [LOOP_TB], ["rtl_loop_tb"])


def run_loop(vvp, script, falls, **options):
    """Rows of the loop's trace, one a fall, from a script in tests/cases."""
    command = ["vvp", "-n", str(vvp), f"+script={CASES / script}", f"+falls={falls}"]
    command += [f"+{name}={value}" for name, value in options.items()]
    proc = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0 and "FATAL" not in proc.stdout, proc.stdout + proc.stderr
    rows = []
    for line in proc.stdout.splitlines():
        words = line.split()
        if words[:1] != ["fall"]:
            continue
        row = {"fall": int(words[1])}
        for name, value in zip(words[2::2], words[3::2]):
            if name == "phase":
                row[name] = float(value)
            elif name == "status":
                row[name] = int(value, 16)
            elif name in ("run", "pd", "realign", "lock", "load"):
                row[name] = int(value, 2)
            else:
                row[name] = int(value)
        assert tuple(row)[1:] == FIELDS, line
        rows.append(row)
    assert len(rows) == falls
    return rows


def first(rows, test, after=0):
    return next(row for row in rows if row["fall"] > after and test(row))


def band_solution(f0_mhz, ndiv):
    """Coarse code of the search at fine 56 and the exact fine code of the target."""
    target = 40.0 * ndiv
    frequency = lambda c, f: f0_mhz * (14 + c) / 14 / (1 + 0.0014 * f)
    coarse = max((c for c in range(16) if frequency(c, 56) <= target), default=0)
    fine = (f0_mhz * (14 + coarse) / 14 / target - 1) / 0.0014
    return coarse, fine


def relock_cycle(rows, wake):
    """Falls from the wake to the first of the 4-cycle means that all stay within 25 ps."""
    phases = [row["phase"] for row in rows if row["fall"] > wake + 1]
    settled = None
    for k in range(3, len(phases)):
        mean = sum(phases[k - 3:k + 1]) / 4
        if abs(mean) > 25:
            settled = None
        elif settled is None:
            settled = k
    assert settled is not None, "no relock"
    return settled + 2


@needs_icarus
@pytest.mark.parametrize("script, f0_mhz, ndiv", [("rtl_script_cold.txt", 700, 20),
                                                  ("rtl_script_cold_n16.txt", 560, 16),
                                                  ("rtl_script_cold_n24.txt", 760, 24)])
def test_cold_start_finds_band_and_locks(loop_vvp, script, f0_mhz, ndiv):
    rows = run_loop(loop_vvp, script, 900, f0_mhz=f0_mhz)
    coarse, fine = band_solution(f0_mhz, ndiv)
    closed = first(rows, lambda r: r["state"] == STATE_CLOSED)
    assert closed["coarse"] == coarse
    assert abs(closed["integral"] / 16 - fine) <= 2.5

    # lock output only after the trim and relock, within the plan's 490 cycles
    lock = first(rows, lambda r: r["lock"])
    start = first(rows, lambda r: r["state"] == STATE_SEARCH)["fall"]
    assert lock["fall"] - start <= 490
    assert any(r["state"] == STATE_TRIM for r in rows if r["fall"] < lock["fall"])
    assert not any(r["lock"] for r in rows if r["state"] != STATE_CLOSED)
    assert all(abs(r["phase"]) < 25 for r in rows if r["fall"] >= lock["fall"])


@needs_icarus
@pytest.mark.parametrize("mismatch", [40, -40, 0])
def test_restart_trim_learns_mismatch(loop_vvp, mismatch):
    rows = run_loop(loop_vvp, "rtl_script_cold.txt", 600, mismatch_ps=mismatch)
    trim = [r for r in rows if r["state"] == STATE_TRIM]
    assert len(trim) == 8 * 3
    done = first(rows, lambda r: r["state"] == STATE_CLOSED, after=trim[-1]["fall"])
    # a late start wants a lower code, 40 ps is about 18 LSB at N = 20
    learned = done["trim"]
    assert (learned < -8) if mismatch > 0 else (learned > 8) if mismatch < 0 else abs(learned) <= 3
    restart_error = first(rows, lambda r: r["phase"] != 99999.0, after=done["fall"])["phase"]
    assert abs(restart_error) <= 10


@needs_icarus
@pytest.mark.parametrize("f0_mhz, coarse, fine", [(1010, 0, 63), (392 * 14 / 29 * 0.99, 15, 0)])
def test_range_error_leaves_loop_open(loop_vvp, f0_mhz, coarse, fine):
    rows = run_loop(loop_vvp, "rtl_script_cold.txt", 520, f0_mhz=f0_mhz)
    end = rows[-1]
    assert end["state"] == STATE_ERROR and end["status"] & STATUS_ERR_RANGE
    assert (end["coarse"], end["fine"], end["run"], end["lock"]) == (coarse, fine, 1, 0)
    assert not any(r["gear"] != 0 or r["lock"] for r in rows)


@needs_icarus
def test_band_edges_inside_range_lock(loop_vvp):
    # band 15 near fine 0 and band 0 near fine 63 still lock
    for f0_mhz in (395, 870):
        rows = run_loop(loop_vvp, "rtl_script_cold.txt", 700, f0_mhz=f0_mhz)
        assert rows[-1]["state"] == STATE_CLOSED and rows[-1]["lock"]
        assert not rows[-1]["status"] & STATUS_ERR_RANGE


@needs_icarus
@pytest.mark.parametrize("script, wake", [("rtl_script_standby_coarse.txt", 60),
                                          ("rtl_script_standby_fine.txt", 260),
                                          ("rtl_script_standby_trim.txt", 400),
                                          ("rtl_script_freeze_search.txt", 170)])
def test_mode_change_in_search_searches_again(loop_vvp, script, wake):
    rows = run_loop(loop_vvp, script, wake + 520)
    held = [r for r in rows if r["fall"] > wake - 5 and r["fall"] < wake]
    standby = "standby" in script
    assert all(r["state"] == (STATE_STANDBY if standby else STATE_FREEZE) for r in held)
    assert all((r["run"], r["pd"]) == ((0, 1) if standby else (1, 0)) for r in held)

    # the search starts again from its first window: band 8 at fine 56
    again = [r for r in rows if r["fall"] >= wake]
    assert again[0]["state"] == STATE_SEARCH
    assert (again[1]["coarse"], again[1]["fine"]) == (8, 56)
    assert again[-1]["lock"] and again[-1]["coarse"] == band_solution(700, 20)[0]


@needs_icarus
def test_start_twice_searches_from_first_window(loop_vvp):
    rows = run_loop(loop_vvp, "rtl_script_start_twice.txt", 560)
    second = [r for r in rows if r["fall"] >= 50]
    assert second[0]["state"] == STATE_SEARCH and (second[1]["coarse"], second[1]["fine"]) == (8, 56)
    lock = first(rows, lambda r: r["lock"])
    assert lock["fall"] - 50 <= 490


@needs_icarus
def test_search_stopped_by_run_low(loop_vvp):
    rows = run_loop(loop_vvp, "rtl_script_off_in_search.txt", 300)
    assert all(r["state"] == 0 and r["run"] == 0 for r in rows if r["fall"] >= 150)


@needs_icarus
def test_standby_and_wake_relock(loop_vvp):
    rows = run_loop(loop_vvp, "rtl_script_wake.txt", 600, mismatch_ps=40)
    standby = [r for r in rows if 500 <= r["fall"] < 540]
    assert all((r["run"], r["pd"], r["state"], r["lock"]) == (0, 1, STATE_STANDBY, 0)
               for r in standby)
    # the kick leaves the codes at the first fall, then they hold with the offset
    assert len({(r["coarse"], r["fine"], r["frac"]) for r in standby[1:]}) == 1
    assert standby[-1]["trim"] < 0
    assert all(r["fine"] * 16 + r["frac"] == r["integral"] + r["trim"] for r in standby[1:])

    # pd released at the wake's fall and run raised at the next, relock gear,
    # learned offset on the codes until the fall after the restart
    wake = first(rows, lambda r: r["fall"] == 540)
    rise = first(rows, lambda r: r["fall"] == 541)
    assert (wake["run"], wake["pd"], wake["state"]) == (0, 0, STATE_CLOSED)
    assert (rise["run"], rise["pd"], rise["state"]) == (1, 0, STATE_CLOSED)
    assert rise["fine"] * 16 + rise["frac"] == rise["integral"] + rise["trim"]
    gears = [r["gear"] for r in rows if 541 <= r["fall"] <= 545]
    assert gears[0] == GEAR_RELOCK
    restart = first(rows, lambda r: r["phase"] != 99999.0, after=540)
    assert restart["fall"] == 543 and abs(restart["phase"]) <= 10
    # no decision before that first divided edge moves the codes
    held = [r for r in rows if 542 <= r["fall"] < 543]
    assert all(r["fine"] * 16 + r["frac"] == r["integral"] == wake["integral"] for r in held)
    relock_gear_end = first(rows, lambda r: r["gear"] != GEAR_RELOCK, after=541)
    # the relock gear hands over to the intermediate gear, whose Kp holds its overshoot
    assert relock_gear_end["gear"] == GEAR_INTERMEDIATE
    relock_gear_end = relock_gear_end["fall"]
    assert not any(r["lock"] for r in rows if 540 <= r["fall"] < relock_gear_end)
    assert rows[-1]["lock"]
    assert relock_cycle(rows, 540) <= 8

    # the flag waits for a block of 16 windows judged after the restart
    flag = first(rows, lambda r: r["lock"] == 1, after=540)["fall"]
    assert flag >= relock_gear_end and flag - 540 >= 16


@needs_icarus
@pytest.mark.parametrize("script", ["rtl_script_wake_slow.txt", "rtl_script_wake_fast.txt"])
def test_wake_with_half_step_drift(loop_vvp, script):
    rows = run_loop(loop_vvp, script, 600, mismatch_ps=40)
    assert rows[-1]["lock"]
    assert relock_cycle(rows, 540) <= 8
    assert first(rows, lambda r: r["gear"] != GEAR_RELOCK, after=541)["gear"] == GEAR_INTERMEDIATE


@needs_icarus
@pytest.mark.parametrize("script, back", [("rtl_script_freeze_1.txt", 501),
                                          ("rtl_script_freeze_100.txt", 600),
                                          ("rtl_script_freeze_10000.txt", 10500)])
def test_freeze_return_realigns_divider_only(loop_vvp, script, back):
    rows = run_loop(loop_vvp, script, back + 200, mismatch_ps=40)
    frozen = [r for r in rows if 500 <= r["fall"] < back]
    assert all(r["state"] == STATE_FREEZE and r["lock"] == 0 for r in frozen)
    assert len({(r["coarse"], r["fine"], r["frac"]) for r in frozen[1:]}) <= 1

    # ring never stopped, one realign pulse, acquisition gear, no offset, no search
    after = [r for r in rows if r["fall"] >= 500]
    assert all(r["run"] == 1 for r in after)
    assert [r["fall"] for r in after if r["realign"]] == [back]
    assert first(rows, lambda r: r["fall"] == back + 1)["gear"] == 0
    # the learned offset stays off the codes up to the first decision that acts
    assert frozen[-1]["trim"] != 0
    assert all(r["fine"] * 16 + r["frac"] == r["integral"] for r in rows
               if back <= r["fall"] <= back + 1)
    assert not any(r["state"] in (STATE_SEARCH, STATE_TRIM) for r in after)
    assert not any(r["status"] & STATUS_LOST for r in after)
    assert rows[-1]["lock"] and rows[-1]["state"] == STATE_CLOSED


@needs_icarus
def test_divider_change_repeats_search_and_trim(loop_vvp):
    rows = run_loop(loop_vvp, "rtl_script_divider_change.txt", 1000)
    change = first(rows, lambda r: r["fall"] == 500)
    assert change["state"] == STATE_SEARCH and change["lock"] == 0
    after = [r for r in rows if r["fall"] > 500]
    assert any(r["state"] == STATE_TRIM for r in after)
    assert rows[-1]["lock"] and rows[-1]["coarse"] == band_solution(700, 17)[0]


@needs_icarus
def test_divider_refused_keeps_loop(loop_vvp):
    rows = run_loop(loop_vvp, "rtl_script_divider_refused.txt", 600)
    after = [r for r in rows if r["fall"] > 500]
    assert all(r["status"] & STATUS_ERR_CFG for r in after)
    assert all(r["state"] == STATE_CLOSED and r["lock"] for r in after)


@needs_icarus
@pytest.mark.parametrize("script, recal", [("rtl_script_loss.txt", False),
                                           ("rtl_script_loss_recal.txt", True)])
def test_loss_of_lock_sets_flag_and_recalibrates(loop_vvp, script, recal):
    rows = run_loop(loop_vvp, script, 620)
    loss = first(rows, lambda r: r["status"] & STATUS_LOST)
    assert 500 < loss["fall"] < 540 and loss["lock"] == 0
    assert all(r["status"] & STATUS_LOST for r in rows if r["fall"] >= loss["fall"])
    searched = any(r["state"] == STATE_SEARCH for r in rows if r["fall"] >= loss["fall"])
    assert searched == recal


@needs_icarus
def test_load_toggles_at_every_fall(loop_vvp):
    rows = run_loop(loop_vvp, "rtl_script_cold.txt", 40)
    loads = [r["load"] for r in rows[2:]]
    assert all(a != b for a, b in zip(loads, loads[1:]))


# ----------------------------------------------------------------------------
# Reset test of the logic bench
# ----------------------------------------------------------------------------
sys.path.insert(0, str(ROOT))
from benches import logic as logic_bench                     # noqa: E402


@needs_icarus
def test_reset_test_counts_no_unknown_on_the_logic(tmp_path):
    text = logic_bench.run_bench(logic_bench.compile_bench(tmp_path, logic_bench.rtl_sources()))
    assert logic_bench.parse(text) == {"reset_unknowns": 0}


@needs_icarus
def test_reset_test_counts_each_unknown_bit_once(tmp_path):
    vvp = logic_bench.compile_bench(tmp_path, [ROOT / "tests/cases/rtl_reset_stub.sv"])
    assert logic_bench.parse(logic_bench.run_bench(vvp)) == {"reset_unknowns": 7}


@pytest.mark.parametrize("text", ["", "reset_unknowns = x\n", "reset_unknowns = -1\n",
                                  "reset_unknowns = 0\nreset_unknowns = 0\n",
                                  "reset_unknown = 0\n"])
def test_reset_test_garbled_or_missing_output_fails(text):
    with pytest.raises(logic_bench.LogicError):
        logic_bench.parse(text)


def test_reset_test_missing_rtl_fails(tmp_path):
    with pytest.raises(logic_bench.LogicError):
        logic_bench.rtl_sources(tmp_path)
    with pytest.raises(logic_bench.LogicError):
        logic_bench.compile_bench(tmp_path, [tmp_path / "absent.sv"])


# ----------------------------------------------------------------------------
# Lock detector on set decisions
# ----------------------------------------------------------------------------
@needs_icarus
@pytest.mark.parametrize("pattern, divided_ps, locks", [
    ("LE", 25000, True),
    ("LLEE", 25000, True),
    # slow overshoot: 12 late and 4 early, I moves 16 LSB a block
    ("LLLLLLLLLLLLEEEE", 25000, False),
    # a loop balanced on another N: the divided count is off in two blocks in a row
    ("LE", 25000 * 21 / 20, False),
    ("LE", 25000 * 16 / 17, False),
])
def test_lock_detector_on_set_decisions(loop_vvp, pattern, divided_ps, locks):
    rows = run_loop(loop_vvp, "rtl_script_closed.txt", 600, pattern=pattern,
                    divided_ps=divided_ps)
    assert any(r["lock"] for r in rows) == locks
    if locks:
        lock = first(rows, lambda r: r["lock"])["fall"]
        assert lock <= 3 + 3 * 16 + 2
        assert first(rows, lambda r: r["gear"] == 3)["fall"] <= lock + 1


@needs_icarus
@pytest.mark.parametrize("pattern, run_start", [("LE" * 20 + "L" * 40, 40),
                                                ("LE" * 20 + "E" * 40, 39)])
def test_loss_on_twelve_equal_decisions_in_narrow_gear(loop_vvp, pattern, run_start):
    rows = run_loop(loop_vvp, "rtl_script_closed.txt", 120, pattern=pattern)
    assert first(rows, lambda r: r["gear"] == 3)["fall"] < 4 + run_start
    # decision k is taken at fall 4 + k; the flag shows one fall after the twelfth
    lost = first(rows, lambda r: r["status"] & STATUS_LOST)["fall"]
    assert lost == 4 + run_start + 12
    assert not any(r["lock"] for r in rows if lost <= r["fall"] < 4 + 80)


# ----------------------------------------------------------------------------
# Relock and cold-start sweep
# ----------------------------------------------------------------------------
import run_relock                                            # noqa: E402


def trace_line(fall, state, lock, phase):
    return f"fall {fall} state {state} run 1 lock {lock} gear 0 phase {phase}"


def test_relock_cycle_known_answers():
    # first comparison 2.5 cycles after the wake, after a fall with no edge
    assert run_relock.relock_cycle([99999.0, 40, 30, 20, 10, 0, 0, 0, 0]) == 6
    assert run_relock.relock_cycle([99999.0, -40, -30, -20, -10, 0, 0, 0, 0]) == 6
    # a mean that leaves the band again moves the answer later
    assert run_relock.relock_cycle([0, 0, 0, 0, 200, 0, 0, 0, 0, 0, 0, 0]) == 10
    assert run_relock.relock_cycle([100] * 10) is None


def test_cold_start_known_answer_and_garbled_trace():
    text = "\n".join([trace_line(3, 2, 0, 99999.0), trace_line(300, 3, 0, 5.0),
                      trace_line(301, 4, 0, 99999.0), trace_line(302, 4, 0, -1.5),
                      trace_line(330, 4, 1, 0.5)])
    assert run_relock.cold_start(run_relock.rows(text)) == (328, -1.5)
    assert run_relock.cold_start(run_relock.rows(trace_line(3, 2, 0, 99999.0))) == (None, None)
    with pytest.raises(run_relock.RelockError):
        run_relock.rows("fall 3 state x lock 0 phase 1.0")
    with pytest.raises(run_relock.RelockError):
        run_relock.phases(trace_line(600, 4, 1, 0.0))


@needs_icarus
def test_loss_on_integral_at_limit(loop_vvp):
    # I preset at 3 with the narrow loss run at 15: lates from decision 60 on
    # drive I to 0 at fall 73, before any run of equal decisions ends
    rows = run_loop(loop_vvp, "rtl_script_closed_low.txt", 110, pattern="LE" * 30 + "L" * 30)
    assert first(rows, lambda r: r["gear"] == 3)["fall"] < 64
    assert first(rows, lambda r: r["integral"] == 0)["fall"] == 73
    assert first(rows, lambda r: r["status"] & STATUS_LOST)["fall"] == 75
    assert first(rows, lambda r: r["lock"] == 0, after=64)["fall"] == 74


@needs_icarus
@pytest.mark.parametrize("script, lost", [("rtl_script_closed.txt", True),
                                          ("rtl_script_closed_freeze.txt", False)])
def test_no_loss_after_freeze_until_lock(loop_vvp, script, lost):
    # fourteen lates from decision 120: the narrow gear loses lock after twelve,
    # while a return from freeze at fall 110 has cleared lock, and no loss can
    # fire until lock is found again
    rows = run_loop(loop_vvp, script, 200, pattern="LE" * 60 + "L" * 14 + "LE" * 40)
    after = [r for r in rows if 124 <= r["fall"] < 160]
    assert any(r["status"] & STATUS_LOST for r in after) == lost
    if not lost:
        assert all(r["gear"] in (1, 2) for r in after if r["fall"] >= 125)


def test_self_check_missing_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "SELF_CHECK", tmp_path / "absent.py")
    with pytest.raises(logic_bench.LogicError):
        logic_bench.self_check(tmp_path / "run")


@pytest.mark.parametrize("text", ["failures = 0\n", "logic: case: pass\n",
                                  "logic: case: pass\nfailures = two\n"])
def test_self_check_without_cases_or_figure_fails(tmp_path, monkeypatch, text):
    script = tmp_path / "bench.py"
    script.write_text("import sys\nsys.stdout.write(" + repr(text) + ")\n")
    monkeypatch.setattr(logic_bench, "SELF_CHECK", script)
    with pytest.raises(logic_bench.LogicError):
        logic_bench.self_check(tmp_path / "run")


def test_self_check_counts_failures(tmp_path, monkeypatch):
    script = tmp_path / "bench.py"
    script.write_text("print('logic: a: pass')\nprint('logic: b: late lock')\n"
                      "print('failures = 1')\n")
    monkeypatch.setattr(logic_bench, "SELF_CHECK", script)
    cases, failures = logic_bench.self_check(tmp_path / "run")
    assert failures == 1 and len(cases) == 2
