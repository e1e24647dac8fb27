# ----------------------------------------------------------------------------
# test_measure_power.py    tests of mean supply power
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import mean_current, mean_power

NS = 1e-9
MA = 1e-3


def test_delivering_source_is_positive():
    t = np.linspace(0.0, 10 * NS, 11)
    assert mean_power(t, np.full(11, -5 * MA), 1.2, 0.0, 10 * NS) == pytest.approx(6e-3)


def test_absorbing_source_is_negative():
    t = np.linspace(0.0, 10 * NS, 11)
    assert mean_power(t, np.full(11, 5 * MA), 1.2, 0.0, 10 * NS) == pytest.approx(-6e-3)


def test_trapezoids_on_uneven_steps():
    # area 6 mA ns over 4 ns; the plain sample mean would give 1 mA
    t = np.array([0.0, 1.0, 3.0, 4.0]) * NS
    current = np.array([0.0, -2.0, -2.0, 0.0]) * MA
    assert mean_power(t, current, 1.2, 0.0, 4 * NS) == pytest.approx(1.2 * 1.5 * MA)


def test_interval_ends_between_samples():
    # ramp of -1 mA/ns, mean over [1.5, 3.25] ns is -2.375 mA
    t = np.arange(6) * NS
    current = -np.arange(6) * MA
    assert mean_power(t, current, 1.0, 1.5 * NS, 3.25 * NS) == pytest.approx(2.375 * MA)


def test_supply_voltage_vector():
    t = np.array([0.0, 1.0, 2.0]) * NS
    vdd = np.array([1.2, 1.2, 0.6])
    current = np.full(3, -10 * MA)
    # power 12 12 6 mW, trapezoids 12 and 9
    assert mean_power(t, current, vdd, 0.0, 2 * NS) == pytest.approx(10.5e-3)


# ----------------------------------------------------------------------------
# Interval outside the data, garbled input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("t0, t1", [(-1 * NS, 5 * NS), (1 * NS, 11 * NS),
                                    (5 * NS, 5 * NS), (6 * NS, 5 * NS)])
def test_interval_outside_or_empty(t0, t1):
    t = np.linspace(0.0, 10 * NS, 11)
    with pytest.raises(ValueError):
        mean_power(t, np.full(11, -5 * MA), 1.2, t0, t1)


def test_power_garbled():
    t = np.linspace(0.0, 10 * NS, 11)
    with pytest.raises(ValueError):
        mean_power(t, np.full(10, -5 * MA), 1.2, 0.0, 10 * NS)
    with pytest.raises(ValueError):
        mean_power(t[::-1], np.full(11, -5 * MA), 1.2, 0.0, 10 * NS)
    with pytest.raises(ValueError):
        mean_power(t, np.full(11, np.nan), 1.2, 0.0, 10 * NS)
    with pytest.raises(ValueError):
        mean_power(t, np.full(11, -5 * MA), np.full(5, 1.2), 0.0, 10 * NS)


# ----------------------------------------------------------------------------
# Mean current
# ----------------------------------------------------------------------------
def test_mean_current_keeps_its_sign():
    t = np.array([0.0, 1.0, 3.0, 4.0]) * NS
    current = np.array([0.0, -2.0, -2.0, 0.0]) * MA
    assert mean_current(t, current, 0.0, 4 * NS) == pytest.approx(-1.5 * MA)
    assert mean_current(t, -current, 0.0, 4 * NS) == pytest.approx(1.5 * MA)


def test_mean_current_garbled():
    t = np.linspace(0.0, 10 * NS, 11)
    with pytest.raises(ValueError):
        mean_current(t, np.full(10, -5 * MA), 0.0, 10 * NS)
    with pytest.raises(ValueError):
        mean_current(t, np.full(11, np.inf), 0.0, 10 * NS)
    with pytest.raises(ValueError):
        mean_current(t, np.full(11, -5 * MA), 2 * NS, 12 * NS)
