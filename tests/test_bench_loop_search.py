# ----------------------------------------------------------------------------
# test_bench_loop_search.py    loop bench band search in rounds
# ----------------------------------------------------------------------------
import pytest

from benches import loop


def search(answer):
    """Bands probed in each round for bands 0..answer slower than PERIOD."""
    low, high, rounds = 0, 15, []
    while low < high:
        probes = loop.search_probes(low, high)
        rounds.append(probes)
        low, high = loop.search_narrow(low, high, {b: b <= answer for b in probes})
    return low, rounds


def one_at_a_time(answer):
    low, high = 0, 15
    while low < high:
        middle = (low + high + 1) // 2
        low, high = (middle, high) if middle <= answer else (low, middle - 1)
    return low


@pytest.mark.parametrize("answer", range(16))
def test_search_finds_the_bisection_band_in_three_rounds(answer):
    found, rounds = search(answer)
    assert found == answer == one_at_a_time(answer)
    assert len(rounds) <= 3
    assert all(1 <= len(probes) <= 2 for probes in rounds)


def test_first_round_splits_sixteen_bands_in_three():
    assert loop.search_probes(0, 15) == [6, 11]
    assert loop.search_probes(4, 5) == [5]
    assert loop.search_probes(0, 2) == [1, 2]


def test_narrow_keeps_band_between_probes():
    assert loop.search_narrow(0, 15, {6: True, 11: False}) == (6, 10)
    assert loop.search_narrow(0, 15, {11: False, 6: True}) == (6, 10)
    assert loop.search_narrow(0, 15, {6: False, 11: False}) == (0, 5)
    assert loop.search_narrow(0, 15, {6: True, 11: True}) == (11, 15)


def test_band_order_broken_fails():
    with pytest.raises(ValueError):
        loop.search_narrow(0, 15, {6: False, 11: True})


@pytest.mark.parametrize("probes", [{}, {0: True}, {16: False}])
def test_probe_outside_or_none_fails(probes):
    with pytest.raises(ValueError):
        loop.search_narrow(0, 15, probes)


def test_nothing_left_to_probe_fails():
    with pytest.raises(ValueError):
        loop.search_probes(5, 5)


def fake_band(monkeypatch, answer):
    """Band c at fine 56 slower than PERIOD up to answer; ends logged."""
    calls = []

    def band_period(corner, folder, coarse, fine):
        calls.append(("probe", coarse))
        return loop.PERIOD * (1.01 if coarse <= answer else 0.99)

    def band_ends(corner, folder, coarse):
        calls.append(("ends", coarse))
        return loop.PERIOD * (0.95 - 0.001 * coarse), loop.PERIOD * 1.05, 870e-12 + coarse * 1e-12

    monkeypatch.setattr(loop, "band_period", band_period)
    monkeypatch.setattr(loop, "band_ends", band_ends)
    return calls


@pytest.mark.parametrize("answer, ends", [(5, [5]), (4, [5, 4]), (3, [3]), (2, [3, 2])])
def test_band_ends_run_beside_the_last_probe(monkeypatch, answer, ends):
    from concurrent.futures import ThreadPoolExecutor
    calls = fake_band(monkeypatch, answer)
    with ThreadPoolExecutor(max_workers=2) as pool:
        band = loop.lock_band(None, None, pool)
    assert band["coarse"] == answer
    assert band["latency"] == pytest.approx(870e-12 + answer * 1e-12)
    assert band["fast"] == pytest.approx(loop.PERIOD * (0.95 - 0.001 * answer))
    assert [c for kind, c in calls if kind == "ends"] == ends
    assert band["estimate"] == round(63 * (loop.PERIOD - band["fast"])
                                     / (band["slow"] - band["fast"]))


def test_band_not_spanning_the_period_fails(monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    fake_band(monkeypatch, 5)
    monkeypatch.setattr(loop, "band_ends", lambda *_: (loop.PERIOD * 1.01, loop.PERIOD * 1.05, 0))
    with ThreadPoolExecutor(max_workers=2) as pool, pytest.raises(loop.spice.SpiceError):
        loop.lock_band(None, None, pool)
