# ----------------------------------------------------------------------------
# test_measure_restart.py    tests of the replica delay and restart residual
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.restart import replica_delay, restart_residual, settled_period, worst_residual

NS = 1e-9
PS = 1e-12
T = 1.25 * NS


# ----------------------------------------------------------------------------
# Replica delay
# ----------------------------------------------------------------------------
def test_replica_delay_of_last_rise():
    # the first cycle starts from the operating point and is left out
    delay = replica_delay([1 * NS, 26 * NS], [1.1 * NS, 27.05 * NS], 3 * NS)
    assert delay == pytest.approx(1.05 * NS)


def test_replica_delay_not_before_its_reference():
    # a ref_late rise ahead of the reference rise belongs to the cycle before
    delay = replica_delay([1 * NS, 26 * NS], [25.9 * NS, 27.2 * NS], 3 * NS)
    assert delay == pytest.approx(1.2 * NS)


def test_replica_delay_needs_an_edge_within_limit():
    with pytest.raises(ValueError):
        replica_delay([1 * NS, 26 * NS], [1.1 * NS], 3 * NS)
    with pytest.raises(ValueError):
        replica_delay([1 * NS, 26 * NS], [30 * NS], 3 * NS)
    with pytest.raises(ValueError):
        replica_delay([], [1 * NS], 3 * NS)
    with pytest.raises(ValueError):
        replica_delay([26 * NS, 1 * NS], [27 * NS], 3 * NS)


# ----------------------------------------------------------------------------
# Settled period
# ----------------------------------------------------------------------------
def test_settled_period_of_last_rises():
    # the first periods after the restart are short and are left out
    rises = np.concatenate([[1 * NS, 2.2 * NS], 2.2 * NS + np.arange(1, 11) * T])
    assert settled_period(rises, 0, 4) == pytest.approx(T)


def test_settled_period_needs_enough_rises():
    with pytest.raises(ValueError):
        settled_period([1 * NS, 2 * NS], 0, 4)


# ----------------------------------------------------------------------------
# Residual
# ----------------------------------------------------------------------------
def ring(release, latency, count=30):
    return release + latency + np.arange(count) * T


def test_residual_known_answer():
    # latency 0.9 ns and divider delay 0.2 ns against a replica of 1.08 ns:
    # the first divided rise follows osc rise 21 and lies 20 ps late
    osc = ring(1 * NS, 0.9 * NS)
    first = osc[20] + 0.2 * NS
    residual = restart_residual(1 * NS, osc, [first], 20, T, 1.08 * NS)
    assert residual == pytest.approx(20 * PS)


def test_residual_sign_of_an_early_edge():
    osc = ring(1 * NS, 0.9 * NS)
    residual = restart_residual(1 * NS, osc, [osc[20] + 0.2 * NS], 20, T, 1.15 * NS)
    assert residual == pytest.approx(-50 * PS)


def test_residual_takes_first_divided_rise_after_release():
    osc = ring(1 * NS, 0.9 * NS)
    rises = [0.5 * NS, osc[20] + 0.2 * NS, osc[40 - 11] + 0.2 * NS]
    residual = restart_residual(1 * NS, osc, rises, 20, T, 1.1 * NS)
    assert residual == pytest.approx(0, abs=1e-15)


def test_residual_refuses_a_count_of_n():
    # a divider that launches at osc rise N, one period early, is a fault
    osc = ring(1 * NS, 0.9 * NS)
    with pytest.raises(ValueError, match="osc rise 20"):
        restart_residual(1 * NS, osc, [osc[19] + 0.2 * NS], 20, T, 1.1 * NS)


def test_residual_needs_edges():
    osc = ring(1 * NS, 0.9 * NS)
    with pytest.raises(ValueError):
        restart_residual(1 * NS, osc, [0.5 * NS], 20, T, 1.1 * NS)
    with pytest.raises(ValueError):
        restart_residual(1 * NS, osc[:10], [osc[9] + 0.2 * NS], 20, T, 1.1 * NS)
    with pytest.raises(ValueError):
        restart_residual(1 * NS, osc, [osc[20] + 0.2 * NS], 20, 0, 1.1 * NS)
    with pytest.raises(ValueError):
        restart_residual(1 * NS, osc[::-1], [osc[20]], 20, T, 1.1 * NS)


# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------
def test_worst_residual_keeps_the_negative_one():
    assert worst_residual([12 * PS, -31 * PS, 25 * PS]) == 1
    assert worst_residual([-31 * PS, 25 * PS, 12 * PS]) == 0


def test_worst_residual_in_both_orders():
    assert worst_residual([40 * PS, -20 * PS]) == 0
    assert worst_residual([-20 * PS, 40 * PS]) == 1
    assert worst_residual([-45 * PS, 44 * PS]) == 0
    assert worst_residual([44 * PS, -45 * PS]) == 1


def test_worst_residual_needs_finite_values():
    with pytest.raises(ValueError):
        worst_residual([])
    with pytest.raises(ValueError):
        worst_residual([10 * PS, float("nan")])
    with pytest.raises(ValueError):
        worst_residual([[10 * PS, 20 * PS]])
