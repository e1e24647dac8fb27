# ----------------------------------------------------------------------------
# test_bench_power_split.py    power split arithmetic and deck
# ----------------------------------------------------------------------------
import datetime
import os

import numpy as np
import pytest

from benches import loop, power_split

NS = 1e-9
MA = 1e-3
T_REF = 25 * NS


# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------
def pulses(t, base, peak, width=2.5 * NS):
    """Delivered current: base, plus peak for width at each reference rise."""
    return base + peak * ((t % T_REF) < width)


def run(base=None, line_scale=1.0):
    """A run whose sources deliver base[cell] + 10 mA pulses, in ngspice's
    sign, the logic buffers 0.5 mA, and replica lines of 30 and 50 uA."""
    t = np.linspace(0.0, 8 * T_REF, 8 * 2000 + 1)
    base = base or {cell: (k + 1) * 0.1 * MA for k, (cell, _) in enumerate(power_split.BLOCKS)}
    data = {"time": t}
    for cell, _ in power_split.BLOCKS:
        data[f"i(vs_{cell})"] = -pulses(t, base[cell], 10 * MA)
    data["i(vdig)"] = np.full(t.shape, -0.5 * MA)
    # rbn 30 uA in from vdd and out, rbp 50 uA in and out, every one
    # positive as PSP gives them
    ide = {"XO1r": 30e-6, "XDnr": 30e-6, "XDpr": 50e-6, "XO2r": 50e-6 * line_scale}
    for device, value in ide.items():
        # a ripple of one period averages out over whole cycles
        data[power_split.device_vector(device)] = value * (1 + 0.2 * np.sin(2 * np.pi * t / T_REF))
    return data


RISES = np.arange(8) * T_REF + 1 * NS


# ----------------------------------------------------------------------------
# Whole reference cycles
# ----------------------------------------------------------------------------
def test_span_is_whole_cycles_after_the_restart_windows():
    assert power_split.cycle_span(RISES, 2, 4, T_REF) == pytest.approx((RISES[2], RISES[6]))


def test_mean_over_whole_cycles_is_exact():
    # 1 mA plus 10 mA for a tenth of each cycle gives 2 mA over whole cycles,
    # within the trapezoid of one sample at each pulse edge
    t = np.linspace(0.0, 8 * T_REF, 8 * 2000 + 1)
    current = -pulses(t, 1 * MA, 10 * MA)
    t0, t1 = power_split.cycle_span(RISES - 1 * NS, 2, 4, T_REF)
    assert -power_split.power.mean_current(t, current, t0, t1) == pytest.approx(2 * MA, rel=1e-3)
    # a span of one and a half cycles does not give it
    half = -power_split.power.mean_current(t, current, t0, t0 + 1.5 * T_REF)
    assert half != pytest.approx(2 * MA, rel=0.05)


@pytest.mark.parametrize("first, count", [(2, 6), (-1, 2), (0, 0), (7, 1)])
def test_span_beyond_the_rises_fails(first, count):
    with pytest.raises(ValueError):
        power_split.cycle_span(RISES, first, count, T_REF)


def test_span_with_a_missing_rise_fails():
    with pytest.raises(ValueError):
        power_split.cycle_span(np.delete(RISES, 4), 2, 4, T_REF)


# ----------------------------------------------------------------------------
# Block currents, lines and rows
# ----------------------------------------------------------------------------
SPAN = (RISES[2] - 1 * NS, RISES[6] - 1 * NS)


def test_block_currents_are_delivered_and_per_block():
    currents = power_split.block_currents(run(), SPAN)
    for k, (cell, _) in enumerate(power_split.BLOCKS):
        assert currents[cell] == pytest.approx((k + 1) * 0.1 * MA + 1 * MA, abs=5e-6)
    assert currents["logic_buffers"] == pytest.approx(0.5 * MA)


def test_block_currents_follow_their_own_source():
    cells = [cell for cell, _ in power_split.BLOCKS]
    for order in (cells, cells[::-1]):
        base = {cell: (k + 1) * 0.2 * MA for k, cell in enumerate(order)}
        currents = power_split.block_currents(run(base), SPAN)
        assert [currents[c] - 1 * MA for c in order] == pytest.approx(
            [(k + 1) * 0.2 * MA for k in range(len(order))], abs=5e-6)


def test_missing_source_fails():
    data = run()
    del data["i(vs_bbpd)"]
    with pytest.raises(ValueError):
        power_split.block_currents(data, SPAN)


def test_line_currents_read_at_their_sources():
    lines = power_split.line_currents(run(), SPAN)
    assert lines["rbn"] == pytest.approx(30e-6, rel=1e-3)
    assert lines["rbp"] == pytest.approx(50e-6, rel=1e-3)


def test_line_sides_that_disagree_fail():
    with pytest.raises(ValueError):
        power_split.line_currents(run(line_scale=1.5), SPAN)


def test_line_read_in_the_wrong_sense_fails():
    data = run()
    for device in ("XO1r",):
        data[power_split.device_vector(device)] *= -1
    with pytest.raises(ValueError):
        power_split.line_currents(data, SPAN)


def test_missing_line_device_fails():
    data = run()
    del data[power_split.device_vector("XDpr")]
    with pytest.raises(ValueError):
        power_split.line_currents(data, SPAN)


def test_rows_move_the_lines_from_the_dco_to_the_replica():
    currents = {cell: 1 * MA for cell, _ in power_split.BLOCKS}
    currents["dco"] = 3 * MA
    rows = {row[0]: row for row in power_split.budget_rows(currents, {"rbn": 0.2 * MA,
                                                                    "rbp": 0.1 * MA}, 1.2)}
    assert rows["dco"][1] == pytest.approx(2.7 * MA)
    assert rows["restart_replica"][1] == pytest.approx(1.3 * MA)
    assert rows["dco"][2] == pytest.approx(3.24 * MA)
    assert rows["restart_replica"][3] == 0.5
    current, total, plan = power_split.totals(list(rows.values()))
    assert current == pytest.approx(9 * MA)
    assert total == pytest.approx(10.8 * MA)
    assert plan == pytest.approx(10.1)


def test_lines_beyond_the_dco_fail():
    currents = {cell: 1 * MA for cell, _ in power_split.BLOCKS}
    with pytest.raises(ValueError):
        power_split.budget_rows(currents, {"rbn": 0.8 * MA, "rbp": 0.3 * MA}, 1.2)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def test_deck_has_a_source_a_block():
    deck = power_split.split_deck()
    assert "vdda" not in deck and "vana" not in deck
    for cell, _ in power_split.BLOCKS:
        assert f"vdd_{cell} 0 {cell}\n" in deck
        assert deck.count(f"i(vs_{cell})") == 2
    assert deck.count(power_split.device_vector("XO1r")) == 2
    assert "Vdig      vddd" in deck


def test_deck_without_a_block_fails():
    with pytest.raises(ValueError):
        power_split.split_deck(loop.DECK.replace("vdda 0 bbpd\n", "vddx 0 bbpd\n"))
    with pytest.raises(ValueError):
        power_split.split_deck(loop.DECK.replace(" i(vana)\ntran", "\ntran"))


# ----------------------------------------------------------------------------
# Loop bench log
# ----------------------------------------------------------------------------
def test_loop_log_read(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cc_jitter_pp_ps = 5.878\npower_mw = 7.998\n# loop bench wall time 1800 s\n")
    os.utime(log, (1800 + 3600.0, 1800 + 3600.0))
    found = power_split.loop_row(log)
    assert found["power_mw"] == pytest.approx(7.998)
    assert found["start"].timestamp() == pytest.approx(3600.0)
    assert power_split.loop_row(tmp_path / "none.log") is None


def test_loop_log_cut_short_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cc_jitter_pp_ps = 5.878\npower_mw = 7.998\n")
    with pytest.raises(ValueError):
        power_split.loop_row(log)
    log.write_text("power_mw = seven\n# loop bench wall time 1800 s\n")
    with pytest.raises(ValueError):
        power_split.loop_row(log)


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------
def test_page_compares_the_total_with_the_loop_row():
    currents = {cell: 1 * MA for cell, _ in power_split.BLOCKS}
    currents["logic_buffers"] = 0.1 * MA
    lines = {"rbn": 0.1 * MA, "rbp": 0.2 * MA}
    rows = power_split.budget_rows(currents, lines, 1.2)
    run_info = {"start": "2026-01-01 00:00", "corner": "typ", "vdd": 1.2, "temp": 27.0,
                "coarse": 5, "icode": 850, "command": "make power", "wall": 100.0}
    start = datetime.datetime(2026, 1, 1, tzinfo=datetime.timezone.utc)
    # 7 mA at 1.2 V is 8.4 mW, 5 % above 8.0 mW
    text = power_split.page(run_info, rows, currents, lines,
                            {"power_mw": 8.0, "start": start})
    prose = " ".join(text.split())
    assert "| analog total | 7.000 | 8.400 |" in text
    assert "+5.0 % from it" in prose
    assert "| restart_replica, with its bias lines | 1.300 | 1.560 | 0.5 |" in text
    assert "No loop bench log" in " ".join(
        power_split.page(run_info, rows, currents, lines, None).split())
