# ----------------------------------------------------------------------------
# test_bench_loop_search.py    loop bench band search in rounds
# ----------------------------------------------------------------------------
import pytest

from benches import loop


def periods_of(answer):
    """Inverse period linear in the band, PERIOD crossed at answer + 0.4."""
    return {b: 1 / ((1 + 0.04 * (b - answer - 0.4)) / loop.PERIOD) for b in range(16)}


def test_estimate_known_answer_from_ci_typ():
    # CI run 2026-12-23 07:08 UTC, typ: bands 4 and 11 at fine 56
    assert loop.band_estimate({4: 1271.4e-12, 11: 956.7e-12}, 4, 10) == 4


@pytest.mark.parametrize("answer", [0, 3, 4, 9, 10, 15])
def test_estimate_interpolates_and_extrapolates(answer):
    periods = periods_of(answer)
    for probes in ([4, 10], [10, 4], [1, 2], [13, 14]):
        assert loop.band_estimate({b: periods[b] for b in probes}, 0, 15) == answer


def test_estimate_clipped_to_the_open_bands():
    periods = periods_of(12)
    assert loop.band_estimate({b: periods[b] for b in (4, 10)}, 0, 9) == 9


def test_estimate_needs_two_falling_periods():
    with pytest.raises(ValueError):
        loop.band_estimate({4: 1.3e-9}, 0, 15)
    with pytest.raises(ValueError):
        loop.band_estimate({4: 1.2e-9, 10: 1.3e-9}, 0, 15)


def test_next_probes_open_only():
    assert loop.search_next(4, 9, 4) == [5]
    assert loop.search_next(4, 9, 6) == [6, 7]
    assert loop.search_next(10, 15, 15) == [15]
    with pytest.raises(ValueError):
        loop.search_next(4, 9, 10)
    with pytest.raises(ValueError):
        loop.search_next(5, 5, 5)


def test_narrow_keeps_band_between_probes():
    assert loop.search_narrow(0, 15, {4: True, 10: False}) == (4, 9)
    assert loop.search_narrow(0, 15, {10: False, 4: True}) == (4, 9)
    assert loop.search_narrow(0, 15, {4: False, 10: False}) == (0, 3)
    assert loop.search_narrow(0, 15, {4: True, 10: True}) == (10, 15)


def test_band_order_broken_fails():
    with pytest.raises(ValueError):
        loop.search_narrow(0, 15, {4: False, 10: True})


@pytest.mark.parametrize("probes", [{}, {0: True}, {16: False}])
def test_probe_outside_or_none_fails(probes):
    with pytest.raises(ValueError):
        loop.search_narrow(0, 15, probes)


def fake_band(monkeypatch, answer, periods=None):
    """Band periods at fine 56 crossing PERIOD above answer; probes and ends logged."""
    calls = []
    periods = periods or periods_of(answer)

    def band_period(corner, folder, coarse, fine):
        calls.append(("probe", coarse))
        return periods[coarse]

    def band_ends(corner, folder, coarse):
        calls.append(("ends", coarse))
        return loop.PERIOD * (0.95 - 0.001 * coarse), loop.PERIOD * 1.05, 870e-12 + coarse * 1e-12

    monkeypatch.setattr(loop, "band_period", band_period)
    monkeypatch.setattr(loop, "band_ends", band_ends)
    return calls


def find(monkeypatch, answer, periods=None):
    from concurrent.futures import ThreadPoolExecutor
    calls = fake_band(monkeypatch, answer, periods)
    with ThreadPoolExecutor(max_workers=2) as pool:
        band = loop.lock_band(None, None, pool)
    return band, calls


@pytest.mark.parametrize("answer, probes", [(4, [4, 10, 5]), (10, [4, 10, 11]),
                                            (0, [4, 10, 1]), (15, [4, 10, 15]),
                                            (7, [4, 10, 7, 8])])
def test_band_found_with_ends_beside_one_probe(monkeypatch, answer, probes):
    band, calls = find(monkeypatch, answer)
    assert band["coarse"] == answer
    assert band["latency"] == pytest.approx(870e-12 + answer * 1e-12)
    assert band["fast"] == pytest.approx(loop.PERIOD * (0.95 - 0.001 * answer))
    assert sorted(c for kind, c in calls if kind == "probe") == sorted(probes)
    assert [c for kind, c in calls if kind == "ends"] == [answer]
    assert band["estimate"] == round(63 * (loop.PERIOD - band["fast"])
                                     / (band["slow"] - band["fast"]))


@pytest.mark.parametrize("answer", range(16))
def test_band_found_when_the_estimate_misleads(monkeypatch, answer):
    # inverse period bent so that the straight estimate lands off the answer
    periods = {b: loop.PERIOD * ((1.3 - 0.002 * b) if b <= answer else 0.99 - 0.001 * b)
               for b in range(16)}
    band, calls = find(monkeypatch, answer, periods)
    assert band["coarse"] == answer
    probed = {c for kind, c in calls if kind == "probe"}
    assert answer in probed | {0} and answer + 1 in probed | {16}
    assert ("ends", answer) in calls


def test_band_not_spanning_the_period_fails(monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    fake_band(monkeypatch, 4)
    monkeypatch.setattr(loop, "band_ends", lambda *_: (loop.PERIOD * 1.01, loop.PERIOD * 1.05, 0))
    with ThreadPoolExecutor(max_workers=2) as pool, pytest.raises(loop.spice.SpiceError):
        loop.lock_band(None, None, pool)


# ---- probes at the search step ------------------------------------------------
def fake_probe_runs(monkeypatch, coarse_period, fine_period):
    """loop.simulate giving one period at SEARCH_STEPS and another at STEPS;
    the steps of each run logged."""
    runs = []

    def simulate(corner, folder, name, coarse, slots, *arguments, steps=loop.STEPS):
        runs.append(steps)
        period = coarse_period if steps == loop.SEARCH_STEPS else fine_period
        return [{"period": period}], 0.0

    monkeypatch.setattr(loop, "simulate", simulate)
    return runs


def test_probe_far_from_the_period_runs_once_at_the_search_step(monkeypatch):
    for share in (1.3, 0.97):
        runs = fake_probe_runs(monkeypatch, share * loop.PERIOD, 2 * loop.PERIOD)
        assert loop.band_period(None, None, 4, 56) == pytest.approx(share * loop.PERIOD)
        assert runs == [loop.SEARCH_STEPS]


@pytest.mark.parametrize("coarse, fine", [(1.005, 0.999), (0.995, 1.001)])
def test_probe_near_the_period_is_read_again_at_the_run_step(monkeypatch, coarse, fine):
    # the run's step decides, on either side of PERIOD
    runs = fake_probe_runs(monkeypatch, coarse * loop.PERIOD, fine * loop.PERIOD)
    assert loop.band_period(None, None, 4, 56) == pytest.approx(fine * loop.PERIOD)
    assert runs == [loop.SEARCH_STEPS, loop.STEPS]


def test_search_step_coarser_than_the_run_step():
    assert loop.SEARCH_STEPS * 4 == loop.STEPS
    # 0.17 % long at 50 steps, well inside the margin read again
    assert 0.0017 < loop.SEARCH_MARGIN / 4
