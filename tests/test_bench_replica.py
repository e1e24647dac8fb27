# ----------------------------------------------------------------------------
# test_bench_replica.py    tests of the replica bench's band choice
# ----------------------------------------------------------------------------
import pytest

from benches import replica

PS = 1e-12


# ----------------------------------------------------------------------------
# Band of each point
# ----------------------------------------------------------------------------
def test_band_known_answer():
    low, high = (1, 1130 * PS), (62, 1250 * PS)
    assert replica.band(low, high, 17, 32, 24) == 12
    assert replica.band(low, high, 17, 32, 20) == 7
    assert replica.band(low, high, 17, 32, 16) == 2


def test_band_follows_the_fine_code():
    # a slower fine code needs a faster band for the same N
    low, high = (1, 1130 * PS), (62, 1250 * PS)
    assert replica.band(low, high, 17, 62, 20) > replica.band(low, high, 17, 1, 20)


def test_band_clipped_to_the_coarse_range():
    assert replica.band((1, 400 * PS), (62, 420 * PS), 17, 32, 24) == 0
    assert replica.band((1, 3000 * PS), (62, 3100 * PS), 17, 32, 16) == 15


def test_band_needs_two_band_runs_in_order():
    with pytest.raises(ValueError):
        replica.band((62, 1250 * PS), (1, 1130 * PS), 17, 32, 20)
    with pytest.raises(ValueError):
        replica.band((1, 0.0), (62, 1250 * PS), 17, 32, 20)


def test_band_base_known_answer():
    # periods as 1 / (15 + coarse): 1700 ps at coarse 2, 1478.3 ps at 8
    assert replica.band_base(1700 * PS, 1700 * PS * 17 / 23) == pytest.approx(15)


def test_band_base_moves_the_band_at_the_slow_end():
    # with base 15 in place of 17 the slow end's band rises by one
    low, high = (1, 1000 * PS), (62, 1086 * PS)
    assert replica.band(low, high, 17, 62, 16) == 0
    assert replica.band(low, high, 15, 62, 16) == 1


def test_band_base_needs_falling_periods():
    with pytest.raises(ValueError):
        replica.band_base(1000 * PS, 1100 * PS)
    with pytest.raises(ValueError):
        replica.band_base(1000 * PS, 0.0)
    with pytest.raises(ValueError):
        replica.band((1, 1000 * PS), (62, 1086 * PS), 0.0, 32, 20)


# ----------------------------------------------------------------------------
# Code sources
# ----------------------------------------------------------------------------
def test_code_sources_set_divide_and_codes():
    lines = replica.code_sources(1.2, 5, 33, 24).splitlines()
    level = {line.split()[1]: float(line.split()[3]) for line in lines}
    assert [level[f"p{b}"] for b in range(4)] == [0, 0, 0, 1.2]
    assert [level[f"c{b}"] for b in range(4)] == [1.2, 0, 1.2, 0]
    assert [level[f"fine_in{b}"] for b in range(6)] == [1.2, 0, 0, 0, 0, 1.2]
    assert level["pd"] == 0


# ----------------------------------------------------------------------------
# Run length
# ----------------------------------------------------------------------------
def test_power_window_inside_the_restart_run():
    start = replica.REF_AT + replica.T_REF / 2 - replica.REF_EDGE
    assert start + replica.T_REF < replica.run_length(*replica.POWER_AT)


def test_run_length_known_answer():
    # 1 ns + 25 ns + 13 ns at N = 20, fine 32; 1 + 25 + 4.5 ns elsewhere
    assert replica.run_length(20, 32) == pytest.approx(39e-9)
    assert replica.run_length(16, 1) == pytest.approx(30.5e-9)
    assert replica.run_length(20, 1) == pytest.approx(30.5e-9)
    assert replica.run_length(24, 32) == pytest.approx(30.5e-9)


def test_short_run_holds_the_late_edges():
    # a ref_late rise at the delay limit, and osc rise N + 2 at N = 16 with
    # a latency of 1.06 ns and a period of 1621.5 ps (typ, coarse 0, fine 62)
    stop = replica.run_length(16, 62)
    assert replica.REF_AT + replica.T_REF + replica.LIMIT < stop
    assert replica.REF_AT + 1.06e-9 + 17 * 1621.5 * PS < stop


def test_power_column():
    assert replica.power_column(None).strip() == "-"
    assert replica.power_column(33.4e-6).strip() == "0.0334"
    assert len(replica.power_column(None)) == len(replica.power_column(33.4e-6))


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------
def control_lines(deck):
    return deck[deck.index(".control"):deck.index(".endc")].splitlines()[1:]


def test_runs_start_from_newton():
    # the stopped ring is held, so its operating point is Newton's, with no
    # transient from zero standing in for it
    analyses = [line.split()[0] for line in control_lines(replica.DECK)
                if line.split() and line.split()[0] in ("op", "tran", "optran")]
    assert analyses == ["tran"]


def test_control_lines_find_a_planted_transient():
    deck = replica.DECK.replace(".control\n", ".control\noptran 1 1 1 1n 200n 0\n")
    assert "optran" in [line.split()[0] for line in control_lines(deck) if line.split()]
