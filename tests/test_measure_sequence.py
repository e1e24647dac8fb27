# ----------------------------------------------------------------------------
# test_measure_sequence.py    tests of the dither sequence measure
# ----------------------------------------------------------------------------
import pytest

from measure import sequence


def test_cycle_codes_follow_changes():
    codes = sequence.cycle_codes([0.0, 1.0, 2.0, 3.0, 4.0], [1.5, 3.0], ["a", "b", "c"])
    assert codes == ["a", "a", "b", "c", "c"]


def test_cycle_codes_count_must_match():
    with pytest.raises(ValueError):
        sequence.cycle_codes([0.0, 1.0], [0.5, 0.7], ["a", "b"])
    with pytest.raises(ValueError):
        sequence.cycle_codes([0.0, 1.0], [0.7, 0.5], ["a", "b", "c"])


def test_dither_pulse_at_zero_fraction_is_one():
    assert sequence.dither_error([0, 1, 0, 0], [0, 0, 0, 0]) == pytest.approx(1.0)


def test_exact_sigma_delta_stays_within_bound():
    # frac 15 from a cleared accumulator, then frac 0 on a new code
    state, dith = 0, []
    for frac in [15] * 20 + [0] * 5:
        state += frac
        dith.append(state >> 4)
        state &= 15
    error = sequence.dither_error(dith, [15] * 20 + [0] * 5)
    assert error <= sequence.BOUND
    assert error == pytest.approx(15 / 16)


def test_two_missing_pulses_at_frac_fifteen():
    # two gaps in a row are 2 - 2 x 1/16 short, and the order does not matter
    assert sequence.dither_error([1, 0, 0, 1], [15] * 4) == pytest.approx(1.875)
    assert sequence.dither_error([0, 0, 1, 1], [15] * 4) == pytest.approx(1.875)


def test_dither_garbled_input_fails():
    with pytest.raises(ValueError):
        sequence.dither_error([0, 2], [3, 3])
    with pytest.raises(ValueError):
        sequence.dither_error([0, 1], [3, 16])
    with pytest.raises(ValueError):
        sequence.dither_error([0, 1, 1], [3, 3])


def unit_period(units):
    return 1000.0 + 2.0 * units


def test_period_beyond_frac_zero_code_in_steps():
    # code 31 + 0/16 holding 33 units, 4 ps long against a 2 ps step
    assert sequence.period_excess([1066.0], [(31, 0)], unit_period) == pytest.approx(2.0)


def test_period_short_and_long_both_count_in_either_order():
    periods, codes = [1061.0, 1066.0], [(31, 4), (31, 4)]
    assert sequence.period_excess(periods, codes, unit_period) == pytest.approx(1.0)
    assert sequence.period_excess(periods[::-1], codes[::-1], unit_period) == pytest.approx(1.0)
    assert sequence.period_excess([1059.0, 1064.5], codes, unit_period) == pytest.approx(1.5)


def test_period_within_dither_range_is_zero():
    assert sequence.period_excess([1062.0, 1064.0], [(31, 9), (31, 9)], unit_period) == 0.0


def test_period_missing_code_fails():
    with pytest.raises(ValueError):
        sequence.period_excess([1062.0, 1064.0], [(31, 9)], unit_period)
