# ----------------------------------------------------------------------------
# test_bench_replay.py    tests of the code replay bench's sources
# ----------------------------------------------------------------------------
import pytest

from benches import code_replay


def test_one_fall_between_windows():
    falls = code_replay.falls()
    assert len(falls) == len(code_replay.SEQUENCE) - 1
    assert falls[1] - falls[0] == pytest.approx(code_replay.WINDOW)


def test_pwl_moves_after_each_fall_and_logic_delay():
    values = [float(v) for v in code_replay.pwl([0, 1, 1], 1.2).split()]
    times, levels = values[0::2], values[1::2]
    first = code_replay.falls()[0] + code_replay.LOGIC
    assert levels[:3] == [0.0, 0.0, 1.2]
    assert times[1] == pytest.approx(first)
    assert times[2] == pytest.approx(first + code_replay.EDGE)
    assert levels[-1] == 1.2


def test_sequence_steps_frac_fifteen_to_zero_with_a_fine_carry():
    pairs = list(zip(code_replay.SEQUENCE[:-1], code_replay.SEQUENCE[1:]))
    assert sum(a == (0, 15) and b == (1, 0) for a, b in pairs) >= 8


def test_deck_has_the_cold_operating_point_shunt(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner lines\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = code_replay.build_deck({"name": "slow", "vdd": 1.14}, 31, "replay_31")
    assert ".option rshunt=1e12" in deck.splitlines()
