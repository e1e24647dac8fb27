# ----------------------------------------------------------------------------
# test_measure_jitter.py    tests of cycle-to-cycle jitter
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import cc_jitter_pp

T_OUT = 1.25e-9
PS    = 1e-12


def edges_from(periods_ps, start=0.0):
    return start + np.concatenate(([0.0], np.cumsum(T_OUT + np.array(periods_ps) * PS)))


def test_alternating_periods():
    # successive differences +2 and -2 ps
    edges = edges_from([0, 2, 0, 2, 0, 2, 0])
    assert cc_jitter_pp(edges, 0.0, 1.0) == pytest.approx(4 * PS, rel=1e-6)


def test_single_step_up_and_down():
    # differences 0 +3 0 -3 ps
    edges = edges_from([0, 0, 3, 3, 0])
    assert cc_jitter_pp(edges, 0.0, 1.0) == pytest.approx(6 * PS, rel=1e-6)


@pytest.mark.parametrize("periods_ps", [[0, 5, 4, 5], [5, 4, 5, 0]])
def test_extremes_in_either_order(periods_ps):
    # differences +5 -1 +1 or -1 +1 -5 ps
    assert cc_jitter_pp(edges_from(periods_ps), 0.0, 1.0) == pytest.approx(6 * PS, rel=1e-6)


def test_steady_clock_is_zero():
    assert cc_jitter_pp(edges_from([0] * 8), 0.0, 1.0) == pytest.approx(0.0, abs=1e-18)


def test_only_edges_in_interval_count():
    # edges 2 to 7 give periods 0 2 2 2 0 ps above T_OUT, either end edge alone gives 2 ps
    edges = edges_from([40, -30, 0, 2, 2, 2, 0, -25, 60])
    assert cc_jitter_pp(edges, edges[2], edges[7]) == pytest.approx(4 * PS, rel=1e-6)


def test_fewer_than_three_periods():
    edges = edges_from([0, 2, 0, 2, 0])
    with pytest.raises(ValueError):
        cc_jitter_pp(edges, edges[0], edges[2])
    with pytest.raises(ValueError):
        cc_jitter_pp(edges, 10.0, 20.0)


def test_jitter_garbled():
    edges = edges_from([0, 2, 0, 2, 0])
    with pytest.raises(ValueError):
        cc_jitter_pp(edges[::-1], 0.0, 1.0)
    with pytest.raises(ValueError):
        cc_jitter_pp(edges, 1.0, 0.0)
