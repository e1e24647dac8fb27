# ----------------------------------------------------------------------------
# test_model_figures.py    tests of the model runner's arithmetic
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure import LockError
from model import figures

PS = 1e-12


# ----------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------
def ps(values):
    return [None if value is None else value * PS for value in values]


def test_lock_index_counted_by_hand():
    # means 162.5 92.5 45 20 7.5 ps end at indices 4 to 8, so lock is index 7
    errors = ps([None, 300, 200, 100, 50, 20, 10, 0, 0])
    assert figures.lock_index(errors) == 7


def test_lock_index_starts_after_the_last_gap():
    errors = ps([0, 0, 0, 0, None, 30, 0, 0, 0, 0])
    assert figures.lock_index(errors) == 8


def test_lock_index_sign_does_not_matter():
    assert figures.lock_index(ps([-300, -200, -100, -50, -20, -10, 0, 0])) == 6


def test_lock_index_unlocked_or_garbled():
    with pytest.raises(LockError):
        figures.lock_index(ps([0, 0, 0, 0, 0, 120, 0]))
    with pytest.raises(LockError):
        figures.lock_index(ps([0, 0, 0, 0, 0, 0, None]))
    with pytest.raises(ValueError):
        figures.lock_index([])


def test_worst_in_both_orders():
    assert figures.worst([(3.0, "a"), (7.5, "b")], key=lambda case: case[0]) == (7.5, "b")
    assert figures.worst([(7.5, "b"), (3.0, "a")], key=lambda case: case[0]) == (7.5, "b")
    with pytest.raises(ValueError):
        figures.worst([], key=lambda case: case)


def test_step_agreement_counted_by_hand():
    model = {0: 5.0, 1: -25.0, 2: -50.0, 3: -70.0}
    transistors = {1: -20.0, 2: -58.0, 3: -69.0, 4: -60.0}
    # differences 5, 8 and 1 ps over cycles 1 to 3 of a 100 ps step
    assert figures.step_agreement(model, transistors, 100.0) == pytest.approx(8.0)
    assert figures.step_agreement(transistors, model, -100.0) == pytest.approx(8.0)
    assert figures.step_agreement(model, transistors, 50.0) == pytest.approx(16.0)


def test_step_agreement_garbled():
    with pytest.raises(ValueError):
        figures.step_agreement({1: 1.0}, {2: 1.0}, 100.0)
    with pytest.raises(ValueError):
        figures.step_agreement({1: 1.0}, {1: 1.0}, 0.0)
    with pytest.raises(ValueError):
        figures.step_agreement({1: float("nan")}, {1: 1.0}, 100.0)


# ----------------------------------------------------------------------------
# Jitter transfer
# ----------------------------------------------------------------------------
T_REF = 25e-9
TIMES = np.arange(512) * T_REF
TONE  = 8 / (512 * T_REF)


def test_tone_amplitude_and_phase():
    assert figures.tone(TIMES, 10 * np.sin(2 * math.pi * TONE * TIMES) + 3, TONE) \
        == pytest.approx(-10j, abs=1e-9)
    assert figures.tone(TIMES, 4 * np.cos(2 * math.pi * TONE * TIMES), TONE) \
        == pytest.approx(4, abs=1e-9)


def test_transfer_gain_and_sign():
    reference = 10 * PS * np.sin(2 * math.pi * TONE * TIMES)
    assert abs(figures.transfer(TIMES, reference, 0.5 * reference, TONE)) \
        == pytest.approx(0.5, abs=1e-9)
    assert figures.transfer(TIMES, reference, -reference, TONE) == pytest.approx(-1, abs=1e-9)


def test_transfer_garbled():
    with pytest.raises(ValueError):
        figures.transfer(TIMES, np.zeros(512), np.ones(512), TONE)
    with pytest.raises(ValueError):
        figures.tone(TIMES[:10], np.zeros(9), TONE)
    with pytest.raises(ValueError):
        figures.tone(TIMES, np.full(512, np.nan), TONE)


def lowpass(frequencies, corner):
    return 1 / np.sqrt(1 + (np.asarray(frequencies) / corner) ** 2)


def test_corner_of_a_first_order_lowpass():
    frequencies = np.geomspace(0.2e6, 20e6, 25)
    assert figures.corner_frequency(frequencies, lowpass(frequencies, 3e6)) \
        == pytest.approx(3e6, rel=0.03)
    assert figures.corner_frequency(frequencies, lowpass(frequencies, 1.5e6)) \
        == pytest.approx(1.5e6, rel=0.03)


def test_corner_after_peaking():
    frequencies = [0.5e6, 1e6, 2e6, 3e6, 4e6, 6e6]
    gains = [1.0, 1.2, 1.4, 0.8, 0.5, 0.2]
    corner = figures.corner_frequency(frequencies, gains)
    assert 3e6 < corner < 4e6


def test_corner_that_cannot_be_read():
    with pytest.raises(ValueError):
        figures.corner_frequency([1e6, 2e6], [0.5, 0.4])
    with pytest.raises(ValueError):
        figures.corner_frequency([1e6, 2e6], [1.0, 0.9])
    with pytest.raises(ValueError):
        figures.corner_frequency([2e6, 1e6], [1.0, 0.5])
    with pytest.raises(ValueError):
        figures.corner_frequency([1e6, 2e6], [1.0, -0.5])


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------
def modulated_edges(theta, carrier=800e6, spur=40e6, cycles=20 * 256):
    count = np.arange(cycles)
    nominal = count / carrier
    return nominal + theta / (2 * math.pi * carrier) * np.sin(2 * math.pi * spur * nominal)


def test_spur_of_known_phase_modulation():
    # sidebands of theta / 2: 0.02 rad gives -40 dBc, 0.01 rad -46.02 dBc
    assert figures.spur_dbc(modulated_edges(0.02), 40e6) == pytest.approx(-40.0, abs=0.05)
    assert figures.spur_dbc(modulated_edges(0.01), 40e6) == pytest.approx(-46.02, abs=0.05)


def test_spur_ignores_frequency_offset_and_other_tones():
    edges = modulated_edges(0.02) * 1.001
    edges = edges + 0.5 * PS * np.sin(2 * math.pi * 20e6 * edges)
    assert figures.spur_dbc(edges, 40e6 / 1.001) == pytest.approx(-40.0, abs=0.1)


def test_spur_garbled():
    with pytest.raises(ValueError):
        figures.spur_dbc(modulated_edges(0.02)[::-1], 40e6)
    with pytest.raises(ValueError):
        figures.spur_dbc(modulated_edges(0.02)[:8], 40e6)
    with pytest.raises(ValueError):
        figures.spur_dbc(modulated_edges(0.02)[:40], 40e6)
