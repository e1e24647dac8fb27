# ----------------------------------------------------------------------------
# test_measure_table.py    tests of the DCO period table figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import (band_edges, fine_dnl_lsb, fine_step_s, fmax_hz, fmin_hz, integral_code,
                     overlap_min_pct, pair_overlap_pct, table)

MHZ = 1e6
PS  = 1e-12


def band(coarse, f_low, f_high, codes=range(64)):
    """Rows of a band with an even period step from f_high at fine 0 to f_low at fine 63."""
    step = (1 / f_low - 1 / f_high) / 63
    return [(coarse, fine, 1 / f_high + fine * step) for fine in codes]


def plain_bands(changes=None):
    # band c spans 600 + 25c to 660 + 25c MHz, adjacent overlap 35 / 60
    edges = {c: (600 + 25 * c, 660 + 25 * c) for c in range(16)}
    edges.update(changes or {})
    rows = []
    for c, (low, high) in edges.items():
        rows += band(c, low * MHZ, high * MHZ, codes=(0, 31, 63))
    return rows


def stepped_band(coarse, first_period, steps_ps):
    periods = first_period + np.concatenate(([0.0], np.cumsum(steps_ps))) * PS
    return [(coarse, fine, period) for fine, period in enumerate(periods)]


# ----------------------------------------------------------------------------
# Range and overlap
# ----------------------------------------------------------------------------
def test_band_edges_low_at_slow_code():
    edges = band_edges(plain_bands())
    assert sorted(edges) == list(range(16))
    assert edges[0] == pytest.approx((600 * MHZ, 660 * MHZ))
    assert edges[15] == pytest.approx((975 * MHZ, 1035 * MHZ))


def test_range():
    rows = plain_bands({0: (590, 655), 15: (980, 1040)})
    assert fmin_hz(rows) == pytest.approx(590 * MHZ)
    assert fmax_hz(rows) == pytest.approx(1040 * MHZ)


def test_overlap_plain():
    assert overlap_min_pct(plain_bands()) == pytest.approx(35 / 60 * 100)


@pytest.mark.parametrize("low_pair, high_pair", [(20, 30), (30, 20)])
def test_overlap_worst_pair_in_either_order(low_pair, high_pair):
    # band 3 (675 MHz up) narrowed so that it meets band 4 (700 MHz up) by
    # low_pair percent of band 4's 60 MHz; likewise bands 12 and 13
    rows = plain_bands({3: (675, 700 + 0.6 * low_pair), 12: (900, 925 + 0.6 * high_pair)})
    assert overlap_min_pct(rows) == pytest.approx(min(low_pair, high_pair))


def reduced_bands(changes=None):
    """Bands 15, 2, 1 and 0 of plain_bands alone, as the reduced bench reads them."""
    return [row for row in plain_bands(changes) if row[0] in (0, 1, 2, 15)]


def test_reduced_range():
    rows = reduced_bands({0: (590, 655), 15: (980, 1040)})
    assert table.fmin_measured_hz(rows) == pytest.approx(590 * MHZ)
    assert table.fmax_measured_hz(rows) == pytest.approx(1040 * MHZ)
    assert sorted(table.measured_edges(rows)) == [0, 1, 2, 15]
    with pytest.raises(ValueError):
        band_edges(rows)


@pytest.mark.parametrize("first, second", [(20, 30), (30, 20)])
def test_least_overlap_worst_low_pair_in_either_order(first, second):
    # bands 60 MHz wide, band 1 meeting band 0 by first percent and band 2
    # meeting band 1 by second percent; bands 14 and 15 are left out
    low1 = 660 - 0.6 * first
    low2 = low1 + 60 - 0.6 * second
    rows = reduced_bands({1: (low1, low1 + 60), 2: (low2, low2 + 60)})
    assert table.least_overlap_pct(rows, (0, 1)) == pytest.approx(min(first, second))
    assert table.least_overlap_pct(rows, (1,)) == pytest.approx(second)


def test_least_overlap_needs_both_bands_of_a_pair():
    rows = [row for row in reduced_bands() if row[0] != 1]
    with pytest.raises(ValueError, match="missing"):
        table.least_overlap_pct(rows, (0, 1))
    with pytest.raises(ValueError):
        table.least_overlap_pct(reduced_bands(), ())


def test_overlap_of_wider_band():
    # 12 MHz shared, band 8 narrowed to 30 MHz, band 9 60 MHz wide
    rows = plain_bands({8: (807, 837)})
    assert overlap_min_pct(rows) == pytest.approx(12 / 60 * 100)


def test_gap_is_negative():
    # band 6 ends 10 MHz below band 7
    rows = plain_bands({6: (750, 765)})
    assert overlap_min_pct(rows) == pytest.approx(-10 / 60 * 100)


def test_pair_overlap_known_answer():
    # 500 to 550 MHz and 530 to 590 MHz share 20 MHz of the wider 60 MHz
    assert pair_overlap_pct((500 * MHZ, 550 * MHZ), (530 * MHZ, 590 * MHZ)) == \
        pytest.approx(20 / 60 * 100)


def test_pair_overlap_order_matters():
    # the faster band given first spans 590 less 500 MHz, not the 20 MHz shared
    assert pair_overlap_pct((530 * MHZ, 590 * MHZ), (500 * MHZ, 550 * MHZ)) == \
        pytest.approx(90 / 60 * 100)


@pytest.mark.parametrize("pair", [((550 * MHZ, 500 * MHZ), (530 * MHZ, 590 * MHZ)),
                                  ((500 * MHZ, 550 * MHZ), (590 * MHZ, 590 * MHZ))])
def test_pair_overlap_refuses_reversed_edges(pair):
    with pytest.raises(ValueError):
        pair_overlap_pct(*pair)


# ----------------------------------------------------------------------------
# Fine step and DNL
# ----------------------------------------------------------------------------
def test_fine_step_at_target_codes():
    # band 7: 1.5 ps steps to code 30, then 2.0 ps; 1.25 ns lies between codes 40 and 41
    rows = [row for row in plain_bands() if row[0] != 7]
    rows += stepped_band(7, 1.184e-9, [1.5] * 30 + [2.0] * 33)
    assert fine_step_s(rows, 800 * MHZ) == pytest.approx(2.0 * PS)


def test_fine_step_band_with_nearest_middle():
    # 833.7 MHz is 3.7 MHz from band 8's middle and 25 MHz from band 7's
    rows = [row for row in plain_bands() if row[0] != 7]
    rows += stepped_band(7, 1.184e-9, [1.5] * 30 + [2.0] * 33)
    band_8_step = (1 / (800 * MHZ) - 1 / (860 * MHZ)) / 63
    assert fine_step_s(rows, 833.7 * MHZ) == pytest.approx(band_8_step)


def test_fine_step_per_code_on_sparse_rows():
    rows = stepped_band(7, 1.184e-9, [1.5] * 30 + [2.0] * 33)
    rows = [rows[20], rows[40], rows[44]]
    assert fine_step_s(rows, 800 * MHZ) == pytest.approx(2.0 * PS)


def test_fine_step_target_outside_measured_codes():
    rows = stepped_band(7, 1.184e-9, [1.5] * 30 + [2.0] * 33)[:11]
    with pytest.raises(ValueError):
        fine_step_s(rows, 800 * MHZ)
    with pytest.raises(ValueError):
        fine_step_s(rows, 0.0)


@pytest.mark.parametrize("high, low, expected", [
    (2.6, 1.6, 2.6 / (126.2 / 63) - 1),
    (2.2, 1.4, 1 - 1.4 / (125.6 / 63)),
])
def test_dnl_worst_step_either_sign(high, low, expected):
    # the worst step is the long one at code 10 first, then the short one at code 50
    steps = [2.0] * 63
    steps[10], steps[50] = high, low
    assert fine_dnl_lsb(stepped_band(5, 1.0e-9, steps), 5) == pytest.approx(expected)


def test_dnl_even_band_is_zero():
    assert fine_dnl_lsb(stepped_band(5, 1.0e-9, [2.0] * 63), 5) == pytest.approx(0.0, abs=1e-9)


# ----------------------------------------------------------------------------
# Missing codes and garbled rows
# ----------------------------------------------------------------------------
def test_band_missing():
    rows = [row for row in plain_bands() if row[0] != 9]
    for figure in (band_edges, fmin_hz, fmax_hz, overlap_min_pct):
        with pytest.raises(ValueError):
            figure(rows)
    with pytest.raises(ValueError):
        fine_dnl_lsb(rows, 9)


def test_band_end_code_missing():
    rows = [row for row in plain_bands() if not (row[0] == 4 and row[1] == 63)]
    with pytest.raises(ValueError):
        band_edges(rows)
    with pytest.raises(ValueError):
        overlap_min_pct(rows)


def test_dnl_band_not_full():
    rows = stepped_band(5, 1.0e-9, [2.0] * 63)
    with pytest.raises(ValueError):
        fine_dnl_lsb(rows[:-1], 5)


def test_not_monotonic():
    steps = [2.0] * 63
    steps[20] = -0.5
    rows = stepped_band(7, 1.184e-9, steps)
    with pytest.raises(ValueError):
        fine_dnl_lsb(rows, 7)
    with pytest.raises(ValueError):
        fine_step_s(rows, 800 * MHZ)
    with pytest.raises(ValueError):
        band_edges([row for row in plain_bands() if row[0] != 7] + rows)


@pytest.mark.parametrize("rows", [
    [],
    [(0, 0)],
    [(0, 0, 1.5e-9), (0, 0, 1.6e-9)],
    [(0, 0, 1.5e-9), (0, 1, float("nan"))],
    [(0, 0, 1.5e-9), (0, 64, 1.6e-9)],
    [(16, 0, 1.5e-9), (16, 1, 1.6e-9)],
    [(0, 0.5, 1.5e-9), (0, 1, 1.6e-9)],
    [(0, 0, 0.0), (0, 1, 1.6e-9)],
])
def test_garbled_rows(rows):
    with pytest.raises(ValueError):
        fine_step_s(rows, 800 * MHZ)


# ----------------------------------------------------------------------------
# Lock code
# ----------------------------------------------------------------------------
def test_integral_code_counted_by_hand():
    # codes 10 and 11 at 1000 and 1002 ps, dither half a step: 1000.5 ps is fraction 8
    assert integral_code([10, 11], [1000 * PS, 1002 * PS], 0.5, 1000.5 * PS) == 168


def test_integral_code_uses_dither_step():
    # a full dither step puts 1000.5 ps at fraction 4, a step of 1.25 at fraction 3
    assert integral_code([10, 11], [1000 * PS, 1002 * PS], 1.0, 1000.5 * PS) == 164
    assert integral_code([10, 11], [1000 * PS, 1002 * PS], 1.25, 1000.5 * PS) == 163


def test_integral_code_picks_the_bracketing_code():
    fines = [20, 21, 22, 23]
    periods = np.array([1000, 1002, 1005, 1006]) * PS
    # 1003.5 ps lies halfway from code 21 to code 22
    assert integral_code(fines, periods, 1.0, 1003.5 * PS) == 16 * 21 + 8
    assert integral_code(fines, periods, 1.0, 1006 * PS) == 16 * 23
    assert integral_code(fines, periods, 1.0, 1000 * PS) == 16 * 20


def test_integral_code_garbled():
    with pytest.raises(ValueError):
        integral_code([10, 12], [1000 * PS, 1002 * PS], 1.0, 1001 * PS)
    with pytest.raises(ValueError):
        integral_code([10, 11], [1002 * PS, 1000 * PS], 1.0, 1001 * PS)
    with pytest.raises(ValueError):
        integral_code([10, 11], [1000 * PS, 1002 * PS], 1.0, 1003 * PS)
    with pytest.raises(ValueError):
        integral_code([10, 11], [1000 * PS, np.nan], 1.0, 1001 * PS)
    with pytest.raises(ValueError):
        integral_code([10, 11], [1000 * PS, 1002 * PS], 0.0, 1001 * PS)
    with pytest.raises(ValueError):
        integral_code([10], [1000 * PS], 1.0, 1000 * PS)
