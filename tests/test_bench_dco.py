# ----------------------------------------------------------------------------
# test_bench_dco.py    supply pushing and static pins of the DCO bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import dco


# ---- pushing ----------------------------------------------------------------
def test_pushing_known_answer():
    # 1250 ps at -30 mV and 1244 ps at +30 mV is -0.1 ps per mV
    assert dco.pushing_ps_per_mv(1.250e-9, 1.244e-9, 0.03) == pytest.approx(-0.1, rel=1e-6)


def test_pushing_scales_with_step():
    # the same change over +-15 mV is twice as steep
    assert dco.pushing_ps_per_mv(1.250e-9, 1.244e-9, 0.015) == pytest.approx(-0.2, rel=1e-6)


def test_pushing_sign():
    # a ring that slows with supply pushes positive, and the order matters
    assert dco.pushing_ps_per_mv(1.244e-9, 1.250e-9, 0.03) == pytest.approx(0.1, rel=1e-6)


def test_pushing_frequency_known_answer():
    # 800 MHz at -30 mV and 806.45 MHz at +30 mV is 1.075 MHz per 10 mV
    assert dco.pushing_hz_per_10mv(1.25e-9, 1.24e-9, 0.03) == pytest.approx(1.0753e6, rel=1e-4)
    assert dco.pushing_hz_per_10mv(1.24e-9, 1.25e-9, 0.03) == pytest.approx(-1.0753e6, rel=1e-4)


@pytest.mark.parametrize("figure", [dco.pushing_ps_per_mv, dco.pushing_hz_per_10mv])
@pytest.mark.parametrize("args", [(1.25e-9, 1.24e-9, 0.0), (0.0, 1.24e-9, 0.03),
                                  (1.25e-9, -1.0, 0.03), (1.25e-9, 1.24e-9, -0.03)])
def test_pushing_refuses_bad_input(figure, args):
    with pytest.raises(ValueError):
        figure(*args)


# ---- 800 MHz held by a band -------------------------------------------------
def band_rows(top_mhz):
    """Sixteen bands, each 8 % wide, the fastest ending at top_mhz."""
    rows = []
    for coarse in range(16):
        high = top_mhz * 1e6 / 1.05 ** (15 - coarse)
        rows += [(coarse, 0, 1 / high), (coarse, 63, 1.08 / high)]
    return rows


def test_holds_inside_and_outside():
    assert dco.holds(band_rows(1240), 800e6)
    # a slow and cold ring whose top band ends at 709 MHz holds no 800 MHz
    assert not dco.holds(band_rows(709), 800e6)


def test_holds_needs_every_band():
    with pytest.raises(ValueError):
        dco.holds(band_rows(1240)[2:], 800e6)


# ---- band decks -------------------------------------------------------------
def test_band_decks_hold_every_band_once():
    bands = [c for deck in dco.BAND_DECKS for c in deck]
    assert sorted(bands) == list(range(16))
    # top down, so each deck's guess follows from the deck before
    assert bands == sorted(bands, reverse=True)


def test_deck_slots_change_only_the_coarse_code_between_bands():
    codes = dco.deck_slots((9, 8), {8: (32,)})
    assert codes == [(9, 0), (9, 63), (8, 63), (8, 0), (8, 32)]


def test_coarse_settles_only_bit_0_turning_off():
    assert dco.coarse_settles([9, 9, 8, 8, 8]) == [0, 0, dco.SETTLE_OFF, 0, 0]
    # bit 0 turning on, and a change of bit 1, each kick for 16 ns or more
    for codes in ([8, 9], [14, 13], [15, 13]):
        with pytest.raises(ValueError):
            dco.coarse_settles(codes)


def test_coarse_codes_one_for_all_or_one_a_slot():
    assert dco.coarse_codes(5, 3) == [5, 5, 5]
    assert dco.coarse_codes((3, 3, 2), 3) == [3, 3, 2]
    with pytest.raises(ValueError):
        dco.coarse_codes((3, 2), 3)
    with pytest.raises(ValueError):
        dco.coarse_codes(16, 2)


def test_slot_times_add_the_settle_to_its_slot():
    guess = 1e-9
    plain, end = dco.slot_times(guess, 3, dco.FIRST_SKIP)
    settled, settled_end = dco.slot_times(guess, 3, dco.FIRST_SKIP, [0, 3e-9, 0])
    length = (dco.NEXT_SKIP + dco.COUNT + 1.5) * guess
    assert plain[2] - plain[1] == pytest.approx(length)
    assert settled[1] == pytest.approx(plain[1])
    assert settled[2] - settled[1] == pytest.approx(length + 3e-9)
    assert settled_end - end == pytest.approx(3e-9)


def test_slow_end_guess_falls_with_the_band():
    # band 12 from band 14 at 878 ps: 878 * 31 / 29
    assert dco.slow_end_guess(878e-12, 14, 12) == pytest.approx(938.55e-12, rel=1e-4)
    assert dco.slow_end_guess(878e-12, 14, 15) < 878e-12


def square_wave(path, periods, changes, vdd=1.2):
    """wrdata file of a ring whose period steps at the change times."""
    rises, t = [], 1.1e-9
    while t < 40e-9:
        rises.append(t)
        t += periods[sum(t >= c for c in changes)]
    time = np.sort(np.concatenate([np.array(rises) - 1e-12, np.array(rises) + 1e-12,
                                   np.array(rises) + 0.3e-9, np.array(rises) + 0.302e-9,
                                   [0.0, 0.9e-9, 0.95e-9, 1.05e-9, 40e-9]]))
    level = np.zeros_like(time)
    for r in rises:
        level[(time > r) & (time < r + 0.301e-9)] = vdd
    ref = np.where(time > 1.0e-9, vdd, 0.0)
    run = np.where(time > 0.92e-9, vdd, 0.0)
    lines = ["time v(osc) v(xdco.ring2) v(ref_clk) v(run) v(div_clk) i(vdco)"]
    lines += [f"{a:.6e} {b:.4f} {b:.4f} {c:.4f} {d:.4f} 0 -1e-3"
              for a, b, c, d in zip(time, level, ref, run)]
    path.write_text("\n".join(lines) + "\n")


def test_measure_slots_counts_after_the_settle(tmp_path):
    # 1.0 ns until 20 ns, then a kick of 1.3 ns cycles that has gone by 23 ns
    path = tmp_path / "deck.txt"
    square_wave(path, (1.0e-9, 1.3e-9, 1.1e-9), (20e-9, 23e-9))
    starts, tstop = [1e-9, 20e-9], 38e-9
    settled, _ = dco.measure_slots(path, 1.2, starts, tstop, 2, [0.0, 3e-9])
    assert settled[0]["period"] == pytest.approx(1.0e-9, rel=1e-6)
    assert settled[1]["period"] == pytest.approx(1.1e-9, rel=1e-6)
    # without the settle the kick is read
    kicked, _ = dco.measure_slots(path, 1.2, starts, tstop, 2)
    assert kicked[1]["period"] > 1.15e-9


def test_measure_slots_short_slot_after_the_settle_fails(tmp_path):
    path = tmp_path / "deck.txt"
    square_wave(path, (1.0e-9, 1.3e-9, 1.1e-9), (20e-9, 23e-9))
    with pytest.raises(dco.ShortSlot):
        dco.measure_slots(path, 1.2, [1e-9, 20e-9], 27e-9, 2, [0.0, 5e-9])


def test_slot_periods_from_the_band_above():
    # band 14 at 878 ps slow and 0.92 of it fast foretells bands 13 and 12
    codes = [(13, 0), (13, 63), (12, 63), (12, 0), (12, 32)]
    periods = dco.slot_periods(codes, 878e-12, 14, 0.92)
    slow13, slow12 = 878e-12 * 31 / 30, 878e-12 * 31 / 29
    assert periods == pytest.approx([0.92 * slow13, slow13, slow12, 0.92 * slow12, slow12])


def test_slot_times_take_each_slot_period():
    guess = 1e-9
    starts, end = dco.slot_times(guess, 3, dco.FIRST_SKIP, periods=[0.9e-9, 1.0e-9, 1.2e-9])
    first = dco.REF_RISE + dco.LATENCY_ROOM + (dco.FIRST_SKIP + dco.COUNT + 1) * 0.9e-9
    assert starts[1] == pytest.approx(first)
    assert starts[2] - starts[1] == pytest.approx((dco.NEXT_SKIP + dco.COUNT + 1.5) * 1.0e-9)
    assert end - starts[2] == pytest.approx((dco.NEXT_SKIP + dco.COUNT + 1.5) * 1.2e-9)
    with pytest.raises(ValueError):
        dco.slot_times(guess, 3, dco.FIRST_SKIP, periods=[1e-9, 1e-9])


def test_measure_slots_skips_a_kicked_rise(tmp_path):
    # a dip to 0.5 V and back 50 ps after each ring rise, as a code change on
    # a rise makes, is no cycle: the ring never falls below a quarter of vdd
    path = tmp_path / "deck.txt"
    square_wave(path, (1.0e-9,), ())
    lines = path.read_text().splitlines()
    rows = np.array([list(map(float, line.split())) for line in lines[1:]])
    up = np.flatnonzero((rows[1:, 2] > 0.6) & (rows[:-1, 2] < 0.6)) + 1
    dips = []
    for index in up:
        for delay, level in ((0.03e-9, 1.2), (0.05e-9, 0.5), (0.07e-9, 1.2)):
            row = rows[index].copy()
            row[0] += delay
            row[1] = row[2] = level
            dips.append(row)
    table = np.vstack([rows, dips])
    table = table[np.argsort(table[:, 0], kind="stable")]
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row)
                                                 for row in table) + "\n")
    slots, _ = dco.measure_slots(path, 1.2, [1e-9, 20e-9], 38e-9, 2)
    assert [s["period"] for s in slots] == pytest.approx([1.0e-9, 1.0e-9], rel=1e-6)


def test_short_slot_carries_the_period_it_held(tmp_path):
    # a 1.3 ns ring in a slot sized for fewer of its rises
    path = tmp_path / "deck.txt"
    square_wave(path, (1.3e-9,), ())
    with pytest.raises(dco.ShortSlot) as short:
        dco.measure_slots(path, 1.2, [1e-9, 20e-9], 23e-9, 2)
    assert short.value.period == pytest.approx(1.3e-9, rel=1e-3)


def test_resized_guess_from_the_period_measured():
    short = dco.ShortSlot("short", 1.3e-9)
    assert dco.resized_guess(1.15e-9, short) == pytest.approx(1.3e-9 * 1.12 * 1.12)
    # a short slot of a period within the guess still grows the guess
    assert dco.resized_guess(1.5e-9, short) == pytest.approx(1.5e-9 * 1.12)
    assert dco.resized_guess(1.0e-9, dco.ShortSlot("stopped")) == pytest.approx(2.0e-9)


def fake_deck_runs(monkeypatch, periods_of_ring, shown=0.95):
    """deck_run stand-in whose slots are short while the guess is below the
    ring's period, showing shown times that period, or none when shown is
    None; returns the guesses it was given."""
    guesses = []

    def deck_run(corner, folder, bands, guess, extra, periods=None):
        guesses.append(guess)
        ring = periods_of_ring[bands[0]]
        if guess < ring:
            raise dco.ShortSlot(f"band {bands[0]} short", None if shown is None else ring * shown)
        return {(bands[0], 0): {"period": ring * 0.9}, (bands[0], 63): {"period": ring}}

    monkeypatch.setattr(dco, "deck_run", deck_run)
    return guesses


def test_sized_run_resizes_from_the_short_run(monkeypatch):
    guesses = fake_deck_runs(monkeypatch, {15: 1.3e-9})
    deck = dco.sized_run({}, "x", (15,), 1.0e-9, {}, None)
    assert deck[(15, 63)]["period"] == pytest.approx(1.3e-9)
    assert guesses == pytest.approx([1.0e-9, 1.3e-9 * 0.95 * 1.12 * 1.12])


def test_sized_run_fails_with_a_reason_after_its_runs(monkeypatch):
    # a stopped ring shows no period, and each run doubles the guess
    guesses = fake_deck_runs(monkeypatch, {0: 1e-6}, shown=None)
    with pytest.raises(dco.spice.SpiceError, match="stayed short over 3 runs"):
        dco.sized_run({}, "x", (0,), 1.0e-9, {}, None)
    assert guesses == pytest.approx([1e-9, 2e-9, 4e-9])


def test_range_figures_read_the_bottom_overlap(monkeypatch):
    # bands 15, 2, 1 and 0 at 1/1000, 1/700, 1/675 and 1/650 ns slow ends,
    # each band's fast end 0.9 of its slow end
    slow = {15: 1e-6 / 1000, 2: 1e-6 / 700, 1: 1e-6 / 675, 0: 1e-6 / 650}
    fake_deck_runs(monkeypatch, {b: 0.0 for b in slow})

    def deck_run(corner, folder, bands, guess, extra, periods=None):
        return {(bands[0], 0): {"period": slow[bands[0]] * 0.9},
                (bands[0], 63): {"period": slow[bands[0]]}}

    monkeypatch.setattr(dco, "deck_run", deck_run)
    figures = dco.range_figures({"vdd": 1.2}, "x")
    assert figures["fmin_mhz"] == pytest.approx(650)
    assert figures["fmax_mhz"] == pytest.approx(1000 / 0.9)
    # band 0 spans 650 to 722.2 MHz and band 1 675 to 750: 47.2 / 75 = 63 %
    assert figures["overlap_low_pct"] == pytest.approx((650 / 0.9 - 675) / (750 - 675) * 100)


# ---- code nearest 800 MHz from the band's ends --------------------------------
def test_ends_code_known_answers():
    # ends 1200 and 1326 ps put 1250 ps 50 / 126 of the way, fine 25
    fine, period = dco.ends_code(1200e-12, 1326e-12, 1250e-12)
    assert fine == 25
    assert period == pytest.approx(1250e-12, rel=1e-9)
    # a wider band puts it lower: 63 * 58.5 / 95.3 = 38.7, fine 39
    assert dco.ends_code(1191.5e-12, 1286.8e-12, 1250e-12)[0] == 39


def test_ends_code_clips_to_the_band():
    assert dco.ends_code(1200e-12, 1326e-12, 1100e-12) == (0, pytest.approx(1200e-12))
    assert dco.ends_code(1200e-12, 1326e-12, 1400e-12) == (63, pytest.approx(1326e-12))


@pytest.mark.parametrize("ends", [(1326e-12, 1200e-12), (0.0, 1326e-12), (1250e-12, 1250e-12)])
def test_ends_code_refuses_swapped_or_garbled_ends(ends):
    with pytest.raises(ValueError):
        dco.ends_code(*ends, 1250e-12)


# ---- runs of sign-off and of the tuning table ---------------------------------
@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    """The DCO bench with its ngspice runs replaced: band ends from band_rows
    and a ring 0.5 ps per mV slower as the supply falls. Returns the names and
    codes of the runs made."""
    corner = {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 27.0, "seed": ""}
    made = []
    monkeypatch.setattr(dco.spice, "yield_to_loop", lambda: None)
    monkeypatch.setattr(dco.spice, "corner", lambda: dict(corner))
    monkeypatch.setattr(dco.spice, "run_dir", lambda: tmp_path)
    monkeypatch.setattr(dco.spice, "header_lines", lambda: "* typ corner\n")
    monkeypatch.setattr(dco, "stand_ins", lambda: [])
    monkeypatch.delenv("DCO_RANGE_ONLY", raising=False)
    monkeypatch.delenv("DCO_PLOT", raising=False)
    monkeypatch.delenv(dco.TABLE_RUNS, raising=False)
    monkeypatch.setattr(dco.sys, "argv", ["dco.py"])

    def band_ends(corner, folder, extra=None):
        made.append(("band_ends", dict(extra or {})))
        found = {(c, f): {"period": p, "power": 1e-3} for c, f, p in band_rows(1240)}
        for coarse, fines in (extra or {}).items():
            fast, slow = found[(coarse, 0)]["period"], found[(coarse, 63)]["period"]
            found.update({(coarse, f): {"period": fast + (slow - fast) * f / 63, "power": 1e-3}
                          for f in fines})
        return found

    def simulate(corner, folder, name, coarse, slots, guess, first_skip=dco.FIRST_SKIP,
                 steps=None, periods=None):
        made.append((name, coarse, [f for f, _ in slots]))
        fast, slow = 1 / 839.3e6, 1.08 / 839.3e6
        shift = -0.5e-12 * (corner["vdd"] - 1.2) * 1e3
        return ([{"period": fast + (slow - fast) * f / 63 + shift + dith * 1.6e-12,
                  "power": 3e-3} for f, dith in slots], 0.9e-9)

    monkeypatch.setattr(dco, "band_ends", band_ends)
    monkeypatch.setattr(dco, "simulate", simulate)
    return made


def test_sign_off_runs_band_ends_and_the_pushing_pair_only(fake_runs, capsys):
    dco.main()
    out = capsys.readouterr().out
    assert fake_runs[0] == ("band_ends", {})
    # band 7 spans 777 to 839 MHz; its ends put 800 MHz at fine 39
    assert fake_runs[1:] == [("pushing_low", 7, [39]), ("pushing_high", 7, [39])]
    figures = dco.spice.values(out)
    for name in ("fmin_mhz", "fmax_mhz", "overlap_min_pct", "pushing_ps_per_mv"):
        assert name in figures
    # the ring 0.5 ps per mV slower as the supply falls
    assert figures["pushing_ps_per_mv"] == pytest.approx(-0.5, abs=1e-3)
    for name in ("fine_step_ps", "dither_step_lsb", "restart_latency_ps", "power_mw",
                 "f_fixed_mhz"):
        assert name not in figures


def test_tuning_table_adds_its_runs(fake_runs, capsys, monkeypatch):
    monkeypatch.setenv(dco.TABLE_RUNS, "1")
    dco.main()
    figures = dco.spice.values(capsys.readouterr().out)
    assert fake_runs[0] == ("band_ends", {dco.FIXED_CODE[0]: (dco.FIXED_CODE[1],)})
    assert [run[0] for run in fake_runs[1:]] == ["pushing_low", "pushing_high", "fine",
                                                  "dither"]
    for name in ("f_fixed_mhz", "fine_step_ps", "dither_step_lsb", "restart_latency_ps",
                 "power_mw", "pushing_ps_per_mv"):
        assert name in figures
    assert figures["dither_step_lsb"] == pytest.approx(1.6 / (0.08e12 / 839.3e6 / 63), rel=1e-3)


def test_bands_only_runs_no_pushing(fake_runs, capsys, monkeypatch):
    monkeypatch.setattr(dco.sys, "argv", ["dco.py", dco.BANDS_ONLY])
    dco.main()
    assert [run[0] for run in fake_runs] == ["band_ends"]
    assert "pushing_ps_per_mv" not in dco.spice.values(capsys.readouterr().out)


# ---- divider figures --------------------------------------------------------
def divider_wave(path, stopped=1, run_rise=0.3e-9):
    """osc rising every 1 ns from 1 ns, div_clk at the stopped level until
    2.5 ns and then rising 0.25 ns after osc rises 5 and 9 (6 and 10 ns)."""
    t = np.arange(0, 12e-9, 1e-12)
    osc = np.where((t >= 1e-9) & (((t - 1e-9) % 1e-9) < 0.5e-9), 1.2, 0.0)
    div = np.where(((t >= 6.25e-9) & (t < 8e-9)) | (t >= 10.25e-9), 1.2, 0.0)
    div[t < 2.5e-9] = 1.2 * stopped
    run = np.where(t > run_rise, 1.2, 0.0)
    np.savetxt(path, np.column_stack([t, osc, div, run]), comments="", fmt="%.6e",
               header="time v(osc) v(div_clk) v(run)")
    return path


@pytest.mark.parametrize("stopped", [1, 0])
def test_divider_figures_delay_and_level(tmp_path, stopped):
    delay, level = dco.divider_figures(divider_wave(tmp_path / "w.txt", stopped), 1.2)
    assert delay == pytest.approx(0.25e-9, abs=2e-12)
    assert level == stopped


def test_divider_figures_without_run_fails(tmp_path):
    with pytest.raises(dco.spice.SpiceError):
        dco.divider_figures(divider_wave(tmp_path / "w.txt", run_rise=1.0), 1.2)
