# ----------------------------------------------------------------------------
# test_measure_edges.py    tests of crossings and periods
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import crossings, lags, periods
from measure.edges import rises

# pulse train, 0 to 1.2 V: rise 100 ps from 0.2 ns, fall 300 ps from 0.5 ns, period 1 ns
T_PULSE = np.array([0.0, 0.2, 0.3, 0.5, 0.8, 1.2, 1.3, 1.5, 1.8, 2.0]) * 1e-9
V_PULSE = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0, 0.0])


def test_rising_edges_interpolated():
    np.testing.assert_allclose(crossings(T_PULSE, V_PULSE, 0.6), [0.25e-9, 1.25e-9], rtol=1e-12)


def test_falling_edges_interpolated():
    np.testing.assert_allclose(crossings(T_PULSE, V_PULSE, 0.6, rising=False),
                               [0.65e-9, 1.65e-9], rtol=1e-12)


def test_level_moves_edge():
    np.testing.assert_allclose(crossings(T_PULSE, V_PULSE, 0.3), [0.225e-9, 1.225e-9], rtol=1e-12)
    np.testing.assert_allclose(crossings(T_PULSE, V_PULSE, 0.3, rising=False),
                               [0.725e-9, 1.725e-9], rtol=1e-12)


def test_sample_on_level_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.6, 1.2, 0.6, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.6), [1.0])
    np.testing.assert_allclose(crossings(t, v, 0.6, rising=False), [3.0])


def test_never_crosses_is_empty():
    t = np.linspace(0.0, 1e-9, 11)
    assert crossings(t, np.full(11, 0.2), 0.6).size == 0
    assert crossings(t, np.full(11, 1.0), 0.6, rising=False).size == 0


def test_periods():
    np.testing.assert_allclose(periods([1.0, 2.5, 3.5, 6.0]), [1.5, 1.0, 2.5])


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
def test_time_not_increasing():
    with pytest.raises(ValueError):
        crossings([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0], 0.5)
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0], 0.5)


def test_lengths_differ():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_too_few_samples_or_not_finite():
    with pytest.raises(ValueError):
        crossings([], [], 0.5)
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)


def test_periods_garbled():
    with pytest.raises(ValueError):
        periods([1.0])
    with pytest.raises(ValueError):
        periods([1.0, 3.0, 2.0])


# ---- lags -------------------------------------------------------------------
def test_lags_known_answer():
    # divider edges 208 ps after the osc rise that launches them, osc at 1.25 ns
    osc = np.arange(0, 30) * 1.25e-9
    div = osc[[19, 39 - 20 + 10]] + 208e-12
    np.testing.assert_allclose(lags(osc, div), [208e-12, 208e-12], rtol=1e-9)


def test_lags_unequal_values_keep_their_order():
    clocks = np.array([0.0, 1.0, 2.0, 3.0])
    np.testing.assert_allclose(lags(clocks, [1.3, 2.1]), [0.3, 0.1])
    np.testing.assert_allclose(lags(clocks, [1.1, 2.3]), [0.1, 0.3])


def test_lags_edge_on_clock_is_zero_and_early_edges_dropped():
    np.testing.assert_allclose(lags([1.0, 2.0], [0.5, 2.0, 2.4]), [0.0, 0.4])


def test_lags_missing_or_garbled_input_fails():
    with pytest.raises(ValueError):
        lags([], [1.0])
    with pytest.raises(ValueError):
        lags([1.0, 2.0], [0.2, 0.5])
    with pytest.raises(ValueError):
        lags([2.0, 1.0], [2.5])


# ----------------------------------------------------------------------------
# Rises with a rearm level
# ----------------------------------------------------------------------------
def kicked_ramp():
    """Rises at 1.0 and 3.0 ns through 0.6 V; the first is kicked back to
    0.49 V at 1.1 ns and crosses again at 1.15 ns."""
    t = np.array([0.0, 0.5, 1.0, 1.1, 1.15, 1.5, 2.0, 2.5, 3.0, 3.5]) * 1e-9
    v = np.array([0.0, 0.3, 0.6, 0.49, 0.6, 1.2, 0.0, 0.3, 0.6, 1.2])
    return t, v


def test_rises_drop_a_kick_above_rearm():
    t, v = kicked_ramp()
    assert crossings(t, v, 0.6).size == 3
    assert rises(t, v, 0.6, 0.3) == pytest.approx([1.0e-9, 3.0e-9])


def test_rises_count_a_fall_below_rearm():
    t, v = kicked_ramp()
    # a rearm level above the kick's 0.49 V counts it as a cycle
    assert rises(t, v, 0.6, 0.5) == pytest.approx([1.0e-9, 1.15e-9, 3.0e-9])
    # periods from the rises: 2 ns, not 0.15 ns and 1.85 ns
    assert periods(rises(t, v, 0.6, 0.3)) == pytest.approx([2.0e-9])


def test_rises_rearm_above_level_or_garbled_fails():
    t, v = kicked_ramp()
    with pytest.raises(ValueError):
        rises(t, v, 0.6, 0.6)
    with pytest.raises(ValueError):
        rises(t[::-1], v, 0.6, 0.3)
    with pytest.raises(ValueError):
        rises(t, v[:-1], 0.6, 0.3)
