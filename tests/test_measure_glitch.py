# ----------------------------------------------------------------------------
# test_measure_glitch.py    tests of the fine code glitch measure
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import glitch


def test_excess_above_in_steps():
    periods = [1000.0, 1000.0, 1003.6, 998.2, 998.2]
    assert glitch.glitch_lsb(periods, 1000.0, 998.2) == pytest.approx(2.0)


def test_excess_below_in_steps():
    periods = [1000.0, 996.4, 998.2]
    assert glitch.glitch_lsb(periods, 1000.0, 998.2) == pytest.approx(1.0)


def test_worst_of_both_sides_in_either_order():
    periods = [1000.9, 998.2, 994.6]
    assert glitch.glitch_lsb(periods, 1000.0, 998.2) == pytest.approx(2.0)
    assert glitch.glitch_lsb(periods[::-1], 998.2, 1000.0) == pytest.approx(2.0)


def test_period_within_range_is_zero():
    assert glitch.glitch_lsb([999.1, 1000.0, 998.2], 1000.0, 998.2) == 0.0


def test_steady_period_median_of_window():
    times = np.arange(10) * 1e-9
    periods = np.array([5, 5, 5, 1.0, 1.1, 0.9, 1.0, 7, 7, 7])
    assert glitch.steady_period(times, periods, 3e-9, 7e-9) == pytest.approx(1.0)


def test_empty_window_fails():
    with pytest.raises(ValueError):
        glitch.steady_period([0.0, 1e-9], [1.0, 1.0], 5e-9, 6e-9)


def test_equal_codes_fail():
    with pytest.raises(ValueError):
        glitch.glitch_lsb([1.0, 1.0], 1.0, 1.0)


def test_no_periods_fail():
    with pytest.raises(ValueError):
        glitch.glitch_lsb([], 1.0, 2.0)


def test_garbled_period_fails():
    with pytest.raises(ValueError):
        glitch.glitch_lsb([1.0, float("nan")], 1.0, 2.0)
