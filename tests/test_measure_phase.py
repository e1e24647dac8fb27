# ----------------------------------------------------------------------------
# test_measure_phase.py    tests of phase error and lock cycle
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import LockError, lock_cycle, phase_errors

T_REF = 25e-9
PS    = 1e-12


# ----------------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------------
def test_late_is_positive_early_is_negative():
    ref = np.arange(5) * T_REF
    offset = np.array([312, -150, 40, 0, -7]) * PS
    errors, times = phase_errors(ref, ref + offset, T_REF)
    np.testing.assert_allclose(errors, offset, atol=1e-18)
    np.testing.assert_allclose(times, ref)


def test_unpaired_reference_edges_left_out():
    ref = np.arange(6) * T_REF
    div = ref[[1, 2, 4, 5]] + 100 * PS
    errors, times = phase_errors(ref, div, T_REF)
    np.testing.assert_allclose(errors, np.full(4, 100 * PS), atol=1e-18)
    np.testing.assert_allclose(times, ref[[1, 2, 4, 5]])


def test_pairing_window_is_half_a_period():
    ref = np.arange(4) * T_REF
    div = np.array([0.4, 0.6, 2.3, 2.8]) * T_REF
    errors, times = phase_errors(ref, div, T_REF)
    np.testing.assert_allclose(errors, np.array([0.4, -0.4, 0.3, -0.2]) * T_REF)
    np.testing.assert_allclose(times, ref)


def test_pairing_window_is_half_open():
    ref = np.arange(4) * T_REF
    div = np.array([0.5, 1.5, 2.5]) * T_REF
    errors, times = phase_errors(ref, div, T_REF)
    np.testing.assert_allclose(errors, np.full(3, -0.5 * T_REF))
    np.testing.assert_allclose(times, ref[1:])


def test_nearest_divided_edge_is_taken():
    ref = np.array([0.0, T_REF])
    div = np.array([-3e-9, 1e-9, T_REF + 2e-9, T_REF + 5e-9])
    errors, _ = phase_errors(ref, div, T_REF)
    np.testing.assert_allclose(errors, [1e-9, 2e-9])


def test_fewer_than_two_pairs():
    ref = np.arange(4) * T_REF
    with pytest.raises(ValueError):
        phase_errors(ref, [T_REF + 10 * PS], T_REF)
    with pytest.raises(ValueError):
        phase_errors(ref, [], T_REF)


def test_phase_garbled():
    ref = np.arange(4) * T_REF
    with pytest.raises(ValueError):
        phase_errors(ref[::-1], ref, T_REF)
    with pytest.raises(ValueError):
        phase_errors(ref, ref, 0.0)


# ----------------------------------------------------------------------------
# Lock cycle
# ----------------------------------------------------------------------------
def test_lock_counted_by_hand():
    # means 162.5 92.5 45 20 7.5 ps at cycles 4 to 8
    errors = np.array([300, 200, 100, 50, 20, 10, 0, 0]) * PS
    assert lock_cycle(errors) == 7


def test_lock_from_first_mean():
    assert lock_cycle(np.full(10, 20 * PS)) == 4


def test_lock_uses_window_mean_not_sample():
    errors = np.tile([40, -40], 6) * PS
    assert lock_cycle(errors) == 4


def test_window_sets_count():
    errors = np.array([300, 200, 100, 50, 20, 10, 0, 0]) * PS
    assert lock_cycle(errors, window=2) == 6
    assert lock_cycle(errors, window=1) == 5


def test_tolerance_sets_count():
    errors = np.array([300, 200, 100, 50, 20, 10, 0, 0]) * PS
    assert lock_cycle(errors, tolerance=50 * PS) == 6
    assert lock_cycle(errors, tolerance=10 * PS) == 8


@pytest.mark.parametrize("sign", [1, -1])
def test_late_excursion_restarts_count(sign):
    # in at cycle 4, means of 30 ps at cycles 8 to 11, in from cycle 12
    errors = np.array([0, 0, 0, 0, 0, 0, 0, 120, 0, 0, 0, 0, 0, 0]) * PS * sign
    assert lock_cycle(errors) == 12


@pytest.mark.parametrize("sign", [1, -1])
def test_never_locked(sign):
    # last mean 30 ps
    errors = np.array([0, 0, 0, 0, 0, 0, 60, 60]) * PS * sign
    with pytest.raises(LockError):
        lock_cycle(errors)


def test_lock_garbled():
    with pytest.raises(ValueError):
        lock_cycle(np.zeros(3) * PS)
    with pytest.raises(ValueError):
        lock_cycle(np.array([0, 0, np.nan, 0, 0]) * PS)
    with pytest.raises(ValueError):
        lock_cycle(np.zeros(8), window=0)
