# ----------------------------------------------------------------------------
# test_measure_detector.py    tests of the detector's offset and aperture
# ----------------------------------------------------------------------------
import pathlib

import pytest

from measure.detector import (RECORD_FIELDS, decision, flip, loop_offset, offset_aperture,
                              read_loop_log)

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


# ---- block bench on the loop's edges ------------------------------------------
CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / f"measure_bbpd_loop_{name}.txt").read_text()


def test_loop_offset_known_answer():
    # after early: early at -3.0, late at -2.2 ps; after late: early at -1.5,
    # unclear at -1.2 (0.6 V of 1.2 V), late at -1.0 ps
    figures = loop_offset(case("good"))
    assert figures["flip_after_early"] == pytest.approx(-2.6 * PS)
    assert figures["flip_after_late"] == pytest.approx(-1.35 * PS)
    assert figures["offset"] == pytest.approx(-1.975 * PS)
    assert figures["hysteresis"] == pytest.approx(1.25 * PS)
    assert figures["aperture"] == pytest.approx(1.0 * PS)
    # the record at -2.2 ps is nearest the offset
    assert figures["chain_skew"] == pytest.approx(3.5 * PS)
    assert (figures["ref_edge"], figures["div_edge"]) == (pytest.approx(38 * PS),
                                                          pytest.approx(52 * PS))


def test_loop_offset_histories_kept_apart():
    swapped = case("good").replace("record: 0 ", "record: x ").replace(
        "record: 1 ", "record: 0 ").replace("record: x ", "record: 1 ")
    figures = loop_offset(swapped)
    assert figures["hysteresis"] == pytest.approx(-1.25 * PS)
    assert figures["offset"] == pytest.approx(-1.975 * PS)


def test_loop_decision_levels():
    assert decision(1.09, 1.2) == 1
    assert decision(1.07, 1.2) == -1
    assert decision(0.11, 1.2) == 0
    assert decision(0.13, 1.2) == -1
    assert decision(1.0, 1.14) == -1


def test_loop_log_read_in_file_order():
    vdd, records = read_loop_log(case("good"))
    assert vdd == pytest.approx(1.2)
    assert len(records) == 13
    assert records[0]["difference"] == pytest.approx(-20 * PS)
    assert records[-1]["history"] == 1


@pytest.mark.parametrize("name", ["failed", "garbled", "no_vdd"])
def test_loop_log_broken_fails(name):
    with pytest.raises(ValueError):
        loop_offset(case(name))


def test_loop_log_empty_fails():
    with pytest.raises(ValueError):
        loop_offset("vdd = 1.2\n")
    with pytest.raises(ValueError):
        loop_offset(case("good").replace("record: 1 1 ", "record: 2 1 "))


def test_loop_bench_prints_what_the_reader_takes():
    deck = (pathlib.Path(__file__).parent.parent / "benches/blocks/bbpd_loop_tb.sp").read_text()
    lines = [line for line in deck.splitlines() if 'echo "record:' in line]
    assert len(lines) == 1
    assert len(lines[0].split('"')[1].split()[1:]) == RECORD_FIELDS
    assert 'echo "vdd = $supply"' in deck
