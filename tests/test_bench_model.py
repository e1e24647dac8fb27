# ----------------------------------------------------------------------------
# test_bench_model.py    tests of the model bench's plans and readers
# ----------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from benches import model, spice

CORNER = {"name": "typ", "vdd": 1.2, "temp": 27}
PS = 1e-12


def survey_rows():
    """Band c from 1700 / (1 + 0.07 c) ps at fine 0, 9 % slower at fine 63."""
    return [(c, f, 1700e-12 / (1 + 0.07 * c) * (1 + 0.09 * f / 63))
            for c in range(16) for f in (0, 56, 63)]


# ----------------------------------------------------------------------------
# Lock codes
# ----------------------------------------------------------------------------
def test_band_is_fastest_still_slower_at_56():
    rows = survey_rows()
    at56 = {c: p for c, f, p in rows if f == 56}
    # 1250 ps: band 6 is 1183 ps at fine 56... fastest band not faster than it
    band = model.band_of(rows, 1250e-12)
    assert at56[band] >= 1250e-12 > at56[band + 1]


def test_band_none_slower_fails():
    with pytest.raises(spice.SpiceError):
        model.band_of(survey_rows(), 2500e-12)


def test_fine_estimate_interpolates_and_checks_band():
    rows = [(3, 0, 1000e-12), (3, 56, 1080e-12), (3, 63, 1090e-12)]
    assert model.fine_estimate(rows, 3, 1040e-12) == 28
    assert model.fine_estimate(rows, 3, 1085e-12) == 60
    with pytest.raises(spice.SpiceError):
        model.fine_estimate(rows, 3, 990e-12)


# ----------------------------------------------------------------------------
# Slot plans
# ----------------------------------------------------------------------------
def test_survey_visits_every_band_search_code_first():
    slots = model.survey_slots(CORNER)
    assert len(slots) == 48
    assert sorted({s["coarse"] for s in slots}) == list(range(16))
    assert [s["fine"] for s in slots[:3]] == [56, 63, 0]


def test_survey_moves_one_bit_and_settles_by_it():
    slots = model.survey_slots(CORNER)
    firsts = slots[::3]
    assert firsts[0]["settle"] == model.SETTLE
    for before, after in zip(firsts[:-1], firsts[1:]):
        change = before["coarse"] ^ after["coarse"]
        assert change & (change - 1) == 0
        bit = change.bit_length() - 1
        wait = (model.SETTLE_ON if after["coarse"] & change else model.SETTLE_OFF)[bit]
        assert after["settle"] == wait
    # 12 to 13 turns bit 0 on, 11 to 3 turns bit 3 off
    assert (firsts[3]["coarse"], firsts[3]["settle"]) == (13, model.SETTLE_ON[0])
    assert (firsts[8]["coarse"], firsts[8]["settle"]) == (3, model.SETTLE_OFF[3])
    assert all(s["settle"] == 0 for k, s in enumerate(slots) if k % 3)


def test_slots_long_enough_for_the_rises_read():
    slots = [{"guess": 1e-9, "settle": 20e-9}, {"guess": 2e-9}]
    starts, ends = model.slot_plan(slots)
    assert starts[0] == model.REF_RISE
    assert ends[0] - starts[0] == pytest.approx(
        model.LATENCY_ROOM + 20e-9 + (model.SKIP + model.COUNT + 1) * 1e-9 * model.GUESS_MARGIN)
    assert ends[1] - starts[1] == pytest.approx(
        (model.SKIP + model.COUNT + 1) * 2e-9 * model.GUESS_MARGIN)


def test_local_restarts_at_the_800_code_then_dither():
    slots, plan = model.local_slots(survey_rows(), model.TARGETS)
    first = plan[0]
    assert slots[0]["fine"] == first["estimate"] and slots[0]["settle"] == model.SETTLE
    assert (slots[1]["fine"], slots[1]["dith"]) == (first["estimate"], 1)
    assert [16 + seg["p"] for seg in plan] == [20, 24, 16]
    assert [seg["frequency"] for seg in plan] == [800e6, 960e6, 640e6]
    assert [len(seg["plain"]) for seg in plan] == [2 * reach + 1 for reach in model.LOCAL_REACH]
    for segment in plan:
        assert segment["estimate"] in segment["plain"]


# ----------------------------------------------------------------------------
# Detector records
# ----------------------------------------------------------------------------
def record(prior, seen, decision, t_ref=7e-10):
    return f"record: {prior} {seen:.4e} {decision} 5E-10 {t_ref:.4e} {t_ref + seen:.4e} 1.2"


def test_records_read_and_count_checked():
    lines = [record(0, 0.0, 0)]
    for prior in (0, 1):
        lines += [record(prior, -1e-10, 0), record(prior, 1e-10, 1)]
        lines += [record(prior, 0.5e-12 * (k - 6), int(k > 6))
                  for k in range(model.DETECTOR_SPLITS)]
    records = model.read_records("\n".join(["noise"] + lines))
    assert len(records) == 1 + 2 * (2 + model.DETECTOR_SPLITS)
    assert records[1]["seen"] == pytest.approx(-1e-10)
    with pytest.raises(spice.SpiceError):
        model.read_records("\n".join(lines[:-1]))


def test_records_failed_measure_or_garble_fails():
    with pytest.raises(spice.SpiceError):
        model.read_records(record(0, 0.0, 0, t_ref=-1))
    with pytest.raises(spice.SpiceError):
        model.read_records("record: 0 1e-12 1")


# ----------------------------------------------------------------------------
# Slot reading
# ----------------------------------------------------------------------------
def square(t, rises, period_of):
    """1.2 V square wave rising at the given times, high for half its period."""
    v = np.zeros_like(t)
    for rise in rises:
        v[(t >= rise) & (t < rise + period_of(rise) / 2)] = 1.2
    return v


def write_run(path, ring_rises, release=1e-9, stop=None, stopped=None):
    """A run file; with stopped (0 or 1), a div_clk at that level until
    1 ns after run rises and then low, rising at 5 and 8 ns."""
    stop = stop or ring_rises[-1] + 2e-9
    t = np.arange(0, stop, 1e-12)
    periods = np.diff(ring_rises, append=ring_rises[-1] + 1e-9)
    ring = square(t, ring_rises, lambda r: periods[np.searchsorted(ring_rises, r)])
    ref = square(t, [release], lambda r: 10e-9)
    run = np.where(t > 0.3e-9, 1.2, 0.0)
    osc = square(t, np.asarray(ring_rises) + 50e-12,
                 lambda r: periods[np.searchsorted(ring_rises, r - 50e-12)])
    columns = [t, osc, ring, ref, run]
    header = "time v(osc) v(xdco.ring2) v(ref_clk) v(run)"
    if stopped is not None:
        divided = square(t, [5e-9, 8e-9], lambda r: 3e-9)
        divided[t < 1.3e-9] = 1.2 * stopped
        columns.append(divided)
        header += " v(div_clk)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.6e")


@pytest.mark.parametrize("level", [1, 0])
def test_read_run_reads_the_divider_level_before_run(tmp_path, level):
    # the level up to run's rise at 0.3 ns, whatever div_clk does after it
    slots = [{"guess": 1.1e-9, "settle": 5e-9}]
    starts, ends = model.slot_plan(slots)
    rises = 1.8e-9 + np.arange(int((ends[-1] - 1.8e-9) / 1e-9) + 2) * 1e-9
    write_run(tmp_path / "run.txt", rises, stopped=level)
    read = model.read_run(tmp_path / "run.txt", 1.2, slots, starts, ends)
    assert read[-1] == level
    assert read[3].tolist() == pytest.approx([5e-9, 8e-9], abs=2e-12)


def test_read_run_reads_after_settling_and_skip(tmp_path):
    # slot 1 from its start: a kick of 60 ps that decays by a fifth each ns
    slots = [{"guess": 1.1e-9, "settle": 5e-9}, {"guess": 1.1e-9, "settle": 4e-9}]
    starts, ends = model.slot_plan(slots)
    rises = [1.8e-9]
    while rises[-1] < ends[-1]:
        after = rises[-1] - starts[1]
        rises.append(rises[-1] + (1000e-12 + 60e-12 * 0.8 ** (after / 1e-9) if after >= 0
                                  else 900e-12))
    rises = np.array(rises)
    write_run(tmp_path / "run.txt", rises)
    periods, latency, osc, divided, drifts, _, late, stopped = model.read_run(
        tmp_path / "run.txt", 1.2, slots, starts, ends)
    assert latency == pytest.approx(0.85e-9, abs=2e-12)
    assert periods[0] == pytest.approx(900e-12, abs=2e-12)
    # the first rise after the settling time is left out, the next period read
    first = np.flatnonzero(rises > starts[1] + 4e-9)[0]
    expected = rises[first + 2] - rises[first + 1]
    assert periods[1] == pytest.approx(expected, abs=1.5e-12)
    assert abs(periods[1] - (rises[first + 3] - rises[first + 2])) > 2.5e-12
    assert drifts[1] == pytest.approx((rises[first + 1] - rises[first]) - expected, abs=2.5e-12)
    assert divided is None
    assert late is None
    assert stopped is None


def test_read_run_skips_a_kick_back_through_mid_supply(tmp_path, monkeypatch):
    # slot 1 steps the code on a ring rise, which a kick takes back to 0.49 V
    slots = [{"guess": 1.1e-9, "settle": 5e-9}, {"guess": 1.1e-9}]
    starts, ends = model.slot_plan(slots)
    rises = np.arange(1.8e-9, ends[-1] + 2e-9, 1.0e-9)
    rises[rises >= starts[1]] += np.arange((rises >= starts[1]).sum()) * 10e-12
    write_run(tmp_path / "clean.txt", rises)
    clean = model.read_run(tmp_path / "clean.txt", 1.2, slots, starts, ends)[0]

    write_run(tmp_path / "kicked.txt", rises)
    data = np.loadtxt(tmp_path / "kicked.txt", skiprows=1)
    first = rises[rises > starts[1]][0]
    kick = (data[:, 0] > first + 20e-12) & (data[:, 0] < first + 60e-12)
    data[kick, 2] = 0.49
    np.savetxt(tmp_path / "kicked.txt", data, header="time v(osc) v(xdco.ring2) v(ref_clk) v(run)",
               comments="", fmt="%.6e")
    kicked = model.read_run(tmp_path / "kicked.txt", 1.2, slots, starts, ends)[0]
    assert kicked == pytest.approx(clean, abs=1e-13)
    assert clean[1] == pytest.approx(1.01e-9, abs=2e-12)
    # counted as a rise, the kick would start the period read 40 ps late
    monkeypatch.setattr(model.edges, "rises",
                        lambda t, v, level, rearm: model.edges.crossings(t, v, level))
    counted = model.read_run(tmp_path / "kicked.txt", 1.2, slots, starts, ends)[0]
    assert counted[1] < clean[1] - 30e-12


def test_read_run_short_slot_fails(tmp_path):
    slots = [{"guess": 1e-9, "settle": 5e-9}]
    starts, ends = model.slot_plan(slots)
    # the ring runs at 3.5 times the longest period expected
    rises = np.arange(1.8e-9, ends[-1] + 1e-9, 3.5e-9)
    write_run(tmp_path / "run.txt", rises)
    with pytest.raises(model.ShortSlot):
        model.read_run(tmp_path / "run.txt", 1.2, slots, starts, ends)


# ----------------------------------------------------------------------------
# Model runner
# ----------------------------------------------------------------------------
STUB = pathlib.Path(__file__).parent / "cases" / "bench_model_runner_stub.py"
FIGURES = ("model: real-number model\ncold_start_us = 12.5\nrelock_cycles = 6.5\n"
           "bandwidth_mhz = 3.22\nref_spur_dbc = -41.0\nmodel_assertion_failures = 3\n")


def stub_runner(monkeypatch, tmp_path, text, code=0):
    (tmp_path / "lines.txt").write_text(text)
    monkeypatch.setattr(model, "MODEL_RUNNER", STUB)
    monkeypatch.setenv("STUB_LINES", str(tmp_path / "lines.txt"))
    monkeypatch.setenv("STUB_EXIT", str(code))


def test_model_figures_passed_on(monkeypatch, tmp_path):
    stub_runner(monkeypatch, tmp_path, FIGURES)
    figures = model.run_model(tmp_path / "t.csv", tmp_path / "p.txt", tmp_path)
    assert figures == {"cold_start_us": 12.5, "relock_cycles": 6.5, "bandwidth_mhz": 3.22,
                       "ref_spur_dbc": -41.0, "model_assertion_failures": 3}


def test_model_row_not_measured_is_left_out_and_named(monkeypatch, tmp_path, capsys):
    # the relock row's cases could not all be measured: its figure is absent,
    # so its row in sign-off has no value, and the bench says so
    stub_runner(monkeypatch, tmp_path, FIGURES.replace("relock_cycles = 6.5\n", ""))
    figures = model.run_model(tmp_path / "t.csv", tmp_path / "p.txt", tmp_path)
    assert "relock_cycles" not in figures
    assert figures["cold_start_us"] == 12.5
    assert "relock_cycles not printed" in capsys.readouterr().out


def test_model_failure_or_missing_assertion_count_fails(monkeypatch, tmp_path):
    stub_runner(monkeypatch, tmp_path, FIGURES, code=1)
    with pytest.raises(spice.SpiceError):
        model.run_model(tmp_path / "t.csv", tmp_path / "p.txt", tmp_path)
    stub_runner(monkeypatch, tmp_path, FIGURES.replace("model_assertion_failures = 3\n", ""))
    with pytest.raises(spice.SpiceError):
        model.run_model(tmp_path / "t.csv", tmp_path / "p.txt", tmp_path)
    stub_runner(monkeypatch, tmp_path, FIGURES.replace("model_assertion_failures = 3",
                                                       "model_assertion_failures = three"))
    with pytest.raises(spice.SpiceError):
        model.run_model(tmp_path / "t.csv", tmp_path / "p.txt", tmp_path)
    monkeypatch.setattr(model, "MODEL_RUNNER", tmp_path / "absent.py")
    with pytest.raises(spice.SpiceError):
        model.run_model(tmp_path / "t.csv", tmp_path / "p.txt", tmp_path)


# ----------------------------------------------------------------------------
# Parts that wait for ports
# ----------------------------------------------------------------------------
NETLIST = (".subckt dco c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 dith run ref_clk osc vdd vss\n.ends\n"
           ".subckt dither_gate osc frac0 frac1 frac2 frac3 run dith vdd vss\n.ends\n")


def test_wake_and_code_latency_fail_without_their_ports(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "netlist_lines", lambda: NETLIST)
    with pytest.raises(model.Missing):
        model.bias_wake(CORNER, tmp_path, 4, 29)
    with pytest.raises(model.Missing):
        model.code_latency(CORNER, tmp_path, 4, 29)
    assert not list(tmp_path.iterdir())


def test_ports_read_from_the_netlist():
    assert model.ports(NETLIST, "dco")[-4:] == ["ref_clk", "osc", "vdd", "vss"]
    folded = ".subckt dither_gate osc frac0\n+ frac1 run\n+ dith vdd vss w=1\nXM1 a b c d n\n"
    assert model.ports(folded, "dither_gate") == ["osc", "frac0", "frac1", "run", "dith", "vdd",
                                                   "vss"]
    with pytest.raises(spice.SpiceError):
        model.ports(NETLIST, "divider")


NEW_NETLIST = (".subckt dco c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 dith run pd ref_clk osc vdd vss\n.ends\n"
               ".subckt dither_gate osc fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5 "
               "frac0 frac1 frac2 frac3 load run f0 f1 f2 f3 f4 f5 dith vdd vss\n.ends\n"
               ".subckt clk_buf osc clk_out vdd vss\n.ends\n")


class Captured(Exception):
    pass


def deck_of(part, monkeypatch, tmp_path):
    """The deck a part writes, caught before ngspice runs, and its first lines by name."""
    decks = []

    def run_spice(deck, folder, name):
        decks.append(deck)
        raise Captured(name)

    monkeypatch.setattr(spice, "netlist_lines", lambda: NEW_NETLIST)
    monkeypatch.setattr(spice, "header_lines", lambda: "* header")
    monkeypatch.setattr(spice, "stdcell_netlist", lambda: "stdcells.spice")
    monkeypatch.setattr(model, "run_spice", run_spice)
    with pytest.raises(Captured):
        part(CORNER, tmp_path, 4, 29)
    lines = {}
    for line in decks[0].splitlines():
        if line.split():
            lines.setdefault(line.split()[0], line)
    return decks[0], lines


def test_load_deck_joins_gate_outputs_to_fine_pins(monkeypatch, tmp_path):
    _, lines = deck_of(model.code_latency, monkeypatch, tmp_path)
    gate, dco = lines["Xdith"], lines["Xdco"]
    assert gate.split()[1:] == ["osc"] + [f"fine_in{b}" for b in range(6)] + [
        f"frac{b}" for b in range(4)] + ["load", "run"] + [f"f{b}" for b in range(6)] + [
        "dith", "vdd_next", "0", "dither_gate"]
    assert dco.split()[5:12] == [f"f{b}" for b in range(6)] + ["dith"]
    # fine_in moves from 29 to 30: bits 0 to 4 change, bit 5 stays low
    assert lines["Vfine_in0"].rstrip(")").endswith(" 0")
    assert lines["Vfine_in1"].rstrip(")").endswith(" 1.2")
    assert lines["Vfine_in5"].rstrip(")").endswith(" 0")
    assert "pd" in dco.split()


def test_wake_deck_steps_pd_down_with_run_up(monkeypatch, tmp_path):
    deck, lines = deck_of(model.bias_wake, monkeypatch, tmp_path)
    assert lines["Vpd"].split("PWL(")[1].split()[:2] == ["0", "1.2"]
    assert lines["Vrun"].split("PWL(")[1].split()[:2] == ["0", "0"]
    assert lines["XPn"].split()[2] == "xdco.vbn" and lines["XPp"].split()[2] == "xdco.vbp"
    # coarse 4 sets bit 2 alone: its enable lines are probed too, as in the
    # standby bench, and no line of a bit that is off
    assert lines["XPn2"].split()[2] == "xdco.enable_n2"
    assert lines["XPp2"].split()[2] == "xdco.enable_p2"
    assert lines["Vprobe_n2"].split()[1:3] == ["mid_probe", "probe_n2"]
    assert lines["Vprobe_p2"].split()[1:3] == ["probe_p2", "mid_probe"]
    assert "XPn0" not in lines and "XPn3" not in lines
    assert "i(vprobe_n) i(vprobe_p) i(vprobe_n2) i(vprobe_p2)" in deck


def test_wake_probes_follow_the_coarse_bits_set():
    assert list(model.wake_probes(0)) == [""]
    assert list(model.wake_probes(9)) == ["", "0", "3"]
    assert model.wake_probes(9)["3"] == ("xdco.enable_n3", "xdco.enable_p3")


# ----------------------------------------------------------------------------
# Runs beside each other
# ----------------------------------------------------------------------------
def fake_runs(monkeypatch, detector_error=None, drifts=(0.02 * PS, 0.05 * PS)):
    """Stand-ins for the bench's runs that log their starts and arguments
    and wait, up to 5 s, for the run that should come beside them."""
    import threading

    names = ("survey_a", "survey_b", "detector", "local", "restart", "wake", "load")
    started = {name: threading.Event() for name in names}
    log, calls = [], {}

    def run(name, value, waits_for=None):
        def part(*args):
            log.append(name)
            calls[name] = args
            started[name].set()
            if waits_for:
                log.append(f"{name} saw {waits_for}: {started[waits_for].wait(5)}")
            if name == "detector" and detector_error:
                raise detector_error
            return value(*args) if callable(value) else value
        return part

    def survey(corner, folder, name, bands):
        rows = [row for row in survey_rows() if row[0] in bands]
        drift = dict(zip(("survey_a", "survey_b"), drifts))[name]
        return run(name, (rows, drift), {"survey_a": "survey_b", "survey_b": "detector"}[name])(
            corner, folder, name, bands)

    found = {"drift": 0.01 * PS, "dither_lsb": 0.9, "fine_step": 1.6 * PS,
             "lock_period": 1250 * PS}
    blocks = {"latency": 870 * PS, "divider_delay": 225 * PS, "divider_stopped": 1,
              "replica_delay": 900 * PS, "residual": 20 * PS, "period": 1250 * PS}
    figures = {"offset": -1 * PS, "aperture": 0.3 * PS, "hysteresis": 0.2 * PS,
               "receiver_delay": 180 * PS}
    monkeypatch.setattr(model, "survey", survey)
    monkeypatch.setattr(model, "local", run("local", lambda c, f, slots, plan:
                                            ([], dict(found, plan=plan)), "restart"))
    monkeypatch.setattr(model, "restart", run("restart", blocks, "wake"))
    monkeypatch.setattr(model, "detector_run", run("detector", figures))
    monkeypatch.setattr(model, "bias_wake", run("wake", 7.4e-9, "load"))
    monkeypatch.setattr(model, "code_latency", run("load", 2, "local"))
    monkeypatch.setattr(model.model_files, "lock_code", lambda *_: 470)
    return log, calls


def test_survey_halves_beside_detector_then_four_beside(monkeypatch, tmp_path, capsys):
    log, calls = fake_runs(monkeypatch)
    measured = model.measure_blocks(CORNER, tmp_path)
    for seen in ("survey_a saw survey_b", "survey_b saw detector", "local saw restart",
                 "restart saw wake", "wake saw load", "load saw local"):
        assert f"{seen}: True" in log
    # every run after the survey starts after both halves
    last_half = max(log.index("survey_a"), log.index("survey_b"))
    assert min(log.index(name) for name in ("local", "restart", "wake", "load")) > last_half
    assert measured["values"]["code_latency_cycles"] == 2
    assert measured["values"]["bias_wake_ns"] == pytest.approx(7.4)
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()
             if " = " in line and not line.startswith("#")]
    assert names == ["survey_settle_drift_ps", "local_settle_drift_ps", "lock_band_n20",
                     "lock_fine_n20", "lock_band_n24", "lock_fine_n24", "lock_band_n16",
                     "lock_fine_n16", "lock_icode_n20", "fine_step_800_ps", "dither_step_lsb",
                     "restart_latency_ps", "divider_delay_ps", "divider_stopped_level",
                     "replica_delay_ps",
                     "restart_residual_ps", "stand_in_error_ps", "detector_offset_ps",
                     "detector_aperture_ps", "detector_hysteresis_ps", "receiver_delay_ps",
                     "bias_wake_ns", "code_latency_cycles"]


@pytest.mark.parametrize("drifts", [(0.02 * PS, 0.05 * PS), (0.05 * PS, 0.02 * PS)])
def test_lock_codes_and_restart_guess_from_both_survey_halves(monkeypatch, tmp_path, capsys,
                                                              drifts):
    _, calls = fake_runs(monkeypatch, drifts=drifts)
    model.measure_blocks(CORNER, tmp_path)
    out = capsys.readouterr().out
    # the larger drift of the two halves, either way round
    assert "survey_settle_drift_ps = 0.050" in out
    slots, plan = model.local_slots(survey_rows(), model.TARGETS)
    assert calls["local"][2:] == (slots, plan)
    lock = (plan[0]["coarse"], plan[0]["estimate"])
    assert calls["restart"][2:4] == lock and calls["wake"][2:] == lock
    assert calls["load"][2:] == lock
    # 800 MHz band of the known rows: band 6 of the second half, 1293 ps at
    # fine 56 and 1305 ps at fine 63
    assert lock[0] == 6
    assert calls["restart"][4] == pytest.approx(1.03 * 1700e-12 / 1.42 * 1.09)


def test_survey_halves_cover_the_gray_order_each_from_a_restart():
    bands = [band for _, half in model.SURVEY_RUNS for band in half]
    assert bands == model.GRAY_BANDS
    assert len({name for name, _ in model.SURVEY_RUNS}) == 2
    whole = model.survey_slots(CORNER)
    for _, half in model.SURVEY_RUNS:
        slots = model.survey_slots(CORNER, half)
        assert slots[0]["settle"] == model.SETTLE
        # past its first band, each half settles as the whole order does
        start = model.GRAY_BANDS.index(half[0]) * len(model.SURVEY_FINE)
        assert slots[1:] == whole[start + 1:start + len(slots)]
    # the halves' simulated times within 10 % of each other
    ends = [model.slot_plan(model.survey_slots(CORNER, half))[1][-1]
            for _, half in model.SURVEY_RUNS]
    assert abs(ends[0] - ends[1]) < 0.1 * max(ends)


def test_resistor_corner_read_from_the_header():
    header = ("* fast_wcs\n.lib /kit/cornerMOSlv.lib mos_ff\n"
              ".lib /kit/models/cornerRES.lib res_wcs\n.lib /kit/cornerCAP.lib cap_wcs\n")
    assert model.resistor_corner(header) == "wcs"
    assert model.resistor_corner(header.replace("res_wcs", "res_bcs")) == "bcs"
    with pytest.raises(spice.SpiceError):
        model.resistor_corner(".lib /kit/cornerMOSlv.lib mos_ff\n")


def test_slots_longer_only_for_ff_with_wcs_passives():
    def guess(process, res):
        return model.period_guess({"process": process, "vdd": 1.26, "res": res}, 0, 63)

    assert guess("ff", "wcs") == pytest.approx(model.STRETCHES[1] * guess("ff", "bcs"))
    assert guess("ff", "typ") == guess("ff", "bcs")
    assert guess("ss", "wcs") == guess("ss", "bcs")
    assert guess("ss", "bcs") == pytest.approx(1.15 / 1.02 * guess("ff", "bcs"))
    # band 0 at fine 63 at fast_wcs is 2097 ps; three of its periods fit the slot
    rises = (model.SKIP + model.COUNT + 1) * model.GUESS_MARGIN
    assert rises * guess("ff", "wcs") > 3 * 2097e-12 > rises * guess("ff", "bcs")


def test_slot_guess_is_the_longest_period_at_and_above_the_code():
    rows = [(3, 0, 1000e-12), (3, 56, 1080e-12), (3, 63, 1090e-12), (4, 63, 2000e-12)]
    assert model.slot_guess(rows, 3, 30) == pytest.approx(1.03 * 1090e-12)
    assert model.slot_guess(rows, 3, 0) == pytest.approx(1.03 * 1090e-12)
    with pytest.raises(ValueError):
        model.slot_guess(rows, 5, 0)


def test_failed_run_beside_another_fails_the_bench(monkeypatch, tmp_path):
    fake_runs(monkeypatch, detector_error=spice.SpiceError("detector: ngspice failed"))
    with pytest.raises(spice.SpiceError):
        model.measure_blocks(CORNER, tmp_path)


def test_survey_names_its_deck_and_reruns_only_a_short_half(monkeypatch, tmp_path):
    tried = []

    def simulate(corner, folder, name, slots):
        tried.append((name, slots[0]["guess"]))
        if len(tried) == 1:
            raise model.ShortSlot("slot 3 holds 1 ring rises")
        return {"periods": [1e-9] * len(slots), "drift": 0.0}

    monkeypatch.setattr(model, "simulate", simulate)
    rows, _ = model.survey(CORNER, tmp_path, "survey_b", model.SURVEY_RUNS[1][1])
    assert [name for name, _ in tried] == ["survey_b", "survey_b"]
    assert tried[1][1] == pytest.approx(1.3 * tried[0][1])
    assert [c for c, _, _ in rows[::3]] == list(model.SURVEY_RUNS[1][1])


def test_detector_bracket_widens_only_for_a_one_sided_history():
    # a history whose decisions all read late lies beyond the first bracket
    assert model.one_sided([[(-50e-12, 1), (50e-12, 1)], [(-50e-12, 0), (50e-12, 1)]])
    assert model.one_sided([[(-50e-12, 0), (50e-12, 1)], [(-50e-12, 0), (50e-12, 0)]])
    assert not model.one_sided([[(-50e-12, 0), (50e-12, 1)], [(-5e-12, 1), (5e-12, 0)]])
    body = model.detector_body(1.2, model.WIDE_LIMIT, model.WIDE_SPLITS)
    assert "let low_goal = -2.0000e-10" in body and "let high_goal = 2.0000e-10" in body
    assert body.count("let middle") == 2 * model.WIDE_SPLITS
    # 400 ps over 2^12 bisections ends near the first bracket's 0.1 ps
    assert 2 * model.WIDE_LIMIT / 2 ** model.WIDE_SPLITS < 0.1e-12
