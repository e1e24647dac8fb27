# ----------------------------------------------------------------------------
# test_measure_detector.py    tests of the detector's offset and aperture
# ----------------------------------------------------------------------------
import pytest

from measure.detector import flip, offset_aperture

PS = 1e-12


def sweep(flip_ps, values_ps, unclear=()):
    """Records of an ideal detector that reads late above flip_ps."""
    return [(v * PS, -1 if v in unclear else int(v > flip_ps)) for v in values_ps]


def test_flip_halfway_between_decisions():
    found, low, high = flip(sweep(1.3, [-5, 0, 1.0, 1.5, 2, 5]))
    assert (low, high) == (pytest.approx(1.0 * PS), pytest.approx(1.5 * PS))
    assert found == pytest.approx(1.25 * PS)


def test_flip_sign_kept():
    assert flip(sweep(-2.2, [-5, -2.5, -2.0, 3]))[0] == pytest.approx(-2.25 * PS)


def test_flip_order_of_records_free():
    records = sweep(0.7, [3, -1, 0.5, 1.0, -4])
    assert flip(records)[0] == pytest.approx(flip(records[::-1])[0])


def test_offset_mean_and_aperture_half_distance():
    after_early = sweep(2.0, [-10, 1.9, 2.1, 10])
    after_late = sweep(-1.0, [-10, -1.1, -0.9, 10])
    figures = offset_aperture(after_early, after_late)
    assert figures["offset"] == pytest.approx(0.5 * PS)
    assert figures["hysteresis"] == pytest.approx(-3.0 * PS)
    # span from -1.1 to 2.1 ps
    assert figures["aperture"] == pytest.approx(1.6 * PS)
    swapped = offset_aperture(after_late, after_early)
    assert swapped["offset"] == pytest.approx(0.5 * PS)
    assert swapped["hysteresis"] == pytest.approx(3.0 * PS)
    assert swapped["aperture"] == pytest.approx(1.6 * PS)


def test_aperture_no_smaller_than_bracket():
    after_early = sweep(0.0, [-10, -0.1, 0.1, 10])
    after_late = sweep(0.0, [-10, -0.1, 0.1, 10])
    assert offset_aperture(after_early, after_late)["aperture"] == pytest.approx(0.1 * PS)
    # an unclear read leaves a wide bracket
    wide = sweep(0.0, [-10, -3, 0.05, 3, 10], unclear=(0.05,))
    assert offset_aperture(wide, after_late)["aperture"] == pytest.approx(3.0 * PS)


def test_flip_needs_both_decisions():
    with pytest.raises(ValueError):
        flip(sweep(20, [-5, 0, 5]))
    with pytest.raises(ValueError):
        flip(sweep(-20, [-5, 0, 5]))


def test_flip_not_monotonic_fails():
    with pytest.raises(ValueError):
        flip([(-1 * PS, 1), (1 * PS, 0)])
    with pytest.raises(ValueError):
        flip([(-1 * PS, 0), (0.5 * PS, -1), (0.6 * PS, 0), (2 * PS, 1)])


def test_unclear_counts_as_not_early_and_widens_span():
    # early to 0.1 ps, unclear at 0.3 and 0.8 ps, late from 0.5 ps
    records = [(-5 * PS, 0), (0.1 * PS, 0), (0.3 * PS, -1), (0.5 * PS, 1), (0.8 * PS, -1),
               (5 * PS, 1)]
    found, low, high = flip(records)
    assert found == pytest.approx(0.2 * PS)
    assert (low, high) == (pytest.approx(0.1 * PS), pytest.approx(0.8 * PS))


def test_garbled_records_fail():
    with pytest.raises(ValueError):
        flip([])
    with pytest.raises(ValueError):
        flip([(0.0, 2), (1 * PS, 1)])
    with pytest.raises(ValueError):
        flip([(float("nan"), 0), (1 * PS, 1)])
    with pytest.raises(ValueError):
        flip([(0.0,), (1 * PS, 1)])
