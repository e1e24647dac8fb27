# ----------------------------------------------------------------------------
# test_measure_correction.py    tests of the correction sign
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import correction_signs, window_durations

PS    = 1e-12
NS    = 1e-9
T_REF = 25e-9
NDIV  = 20


# ----------------------------------------------------------------------------
# Synthetic loop
# ----------------------------------------------------------------------------
def synthetic_loop(swapped, windows=40, kp=1, ki=1, m=2, step=1.8 * PS, dither=0.94,
                   target=519.3):
    """Bang-bang loop of one DCO cycle a step, as the logic and dither gate work.

    The codes change at the third osc edge after each reference fall. The
    mean period is T_REF / NDIV at the integral code target, and the run
    starts at the code nearest it with no phase error. Returns the phase
    errors, falls and osc edges."""
    base = T_REF / NDIV - (target // 16 + target % 16 / 16 * dither) * step
    integral, kick, accumulator, count, total = int(round(target)), 0, 0, 0, 0
    code = integral
    edges, falls, errors = [0.0], [], []
    for window in range(windows):
        reference = window * T_REF
        error = edges[-1] - reference
        late = (error > 0) != swapped
        errors.append(error)

        # loop filter
        decision = -1 if late else 1
        kick = kp * decision
        total += decision
        count += 1
        if count == m:
            integral += ki * int(np.sign(total))
            count, total = 0, 0
        fall = reference + T_REF / 2
        falls.append(fall)
        new_code = integral + kick

        # one window of osc cycles, the code due at the third edge after the fall
        after = 0
        for _ in range(NDIV):
            if edges[-1] >= fall:
                after += 1
                if after == 3:
                    code = new_code
            accumulator += code % 16
            dith = accumulator >= 16
            accumulator %= 16
            edges.append(edges[-1] + base + (code // 16 + dither * dith) * step)
    return np.array(errors), np.array(falls), np.array(edges)


def judge(errors, falls, edges):
    durations = window_durations(edges, falls[:-1], NDIV)
    return correction_signs(errors[1:-1], durations[:-1], durations[1:], 0.5 * PS,
                            1.5 * 1.8 * PS)


def test_synthetic_loop_right_sign():
    errors, falls, edges = synthetic_loop(swapped=False)
    judged, wrong = judge(errors, falls, edges)
    assert np.max(np.abs(errors)) < 25 * PS
    assert judged >= 8
    assert wrong == 0


def test_synthetic_loop_swapped_detector():
    errors, falls, edges = synthetic_loop(swapped=True)
    judged, wrong = judge(errors, falls, edges)
    assert np.max(np.abs(errors)) > 100 * PS
    assert wrong > 0
    assert wrong == judged


# ----------------------------------------------------------------------------
# Window times
# ----------------------------------------------------------------------------
def test_windows_counted_by_hand():
    edges = np.arange(11) * NS
    np.testing.assert_allclose(window_durations(edges, [0.5 * NS, 2 * NS], 3), [3 * NS, 3 * NS])


def test_window_starts_at_first_edge_after_start():
    # periods 1 1 2 1 1 ns: from 1.5 ns the window runs from the edge at 2 ns
    edges = np.cumsum([0, 1, 1, 2, 1, 1]) * NS
    np.testing.assert_allclose(window_durations(edges, [0.0, 1.5 * NS], 2), [2 * NS, 3 * NS])


def test_windows_garbled():
    edges = np.arange(11) * NS
    with pytest.raises(ValueError):
        window_durations(edges, [8.5 * NS], 3)
    with pytest.raises(ValueError):
        window_durations(edges[::-1], [0.0], 3)
    with pytest.raises(ValueError):
        window_durations(edges, [], 3)
    with pytest.raises(ValueError):
        window_durations(edges, [np.nan], 3)
    with pytest.raises(ValueError):
        window_durations(edges, [0.0], 0)


# ----------------------------------------------------------------------------
# Correction sign
# ----------------------------------------------------------------------------
WINDOW = T_REF

# three right corrections, one wrong, one below each floor
CASE_ERRORS = np.array([10, -10, 12, 8, 10, 0.2]) * PS
CASE_CHANGE = np.array([-4, 4, -3, 3, -0.5, -4]) * PS


def test_signs_counted_by_hand():
    before = np.full(CASE_ERRORS.size, WINDOW)
    assert correction_signs(CASE_ERRORS, before, before + CASE_CHANGE, 1 * PS,
                            2 * PS) == (4, 1)


def test_swapped_sign_caught():
    # the same windows against the opposite errors: three wrong, one right
    before = np.full(CASE_ERRORS.size, WINDOW)
    assert correction_signs(-CASE_ERRORS, before, before + CASE_CHANGE, 1 * PS,
                            2 * PS) == (4, 3)


def test_before_and_after_in_both_orders():
    before = np.full(CASE_ERRORS.size, WINDOW)
    after = before + CASE_CHANGE
    assert correction_signs(CASE_ERRORS, after, before, 1 * PS, 2 * PS) == (4, 3)


def test_floors_set_the_judged_count():
    before = np.full(CASE_ERRORS.size, WINDOW)
    after = before + CASE_CHANGE
    assert correction_signs(CASE_ERRORS, before, after, 0.1 * PS, 2 * PS) == (5, 1)
    assert correction_signs(CASE_ERRORS, before, after, 1 * PS, 0.1 * PS) == (5, 1)
    assert correction_signs(CASE_ERRORS, before, after, 1 * PS, 10 * PS) == (0, 0)


def test_signs_garbled():
    before = np.full(CASE_ERRORS.size, WINDOW)
    after = before + CASE_CHANGE
    with pytest.raises(ValueError):
        correction_signs(CASE_ERRORS[:-1], before, after, 1 * PS, 2 * PS)
    with pytest.raises(ValueError):
        correction_signs([], [], [], 1 * PS, 2 * PS)
    with pytest.raises(ValueError):
        correction_signs(np.append(CASE_ERRORS[:-1], np.nan), before, after, 1 * PS, 2 * PS)
    with pytest.raises(ValueError):
        correction_signs(CASE_ERRORS, -before, after, 1 * PS, 2 * PS)
    with pytest.raises(ValueError):
        correction_signs(CASE_ERRORS, before, after, 1 * PS, 0.0)


# ----------------------------------------------------------------------------
# Loop bench's transistor-run figures on synthetic waveforms
# ----------------------------------------------------------------------------
REPLICA = 1.1e-9


def waveforms(swapped, cycles=18, vdd=1.2, edge=10e-12):
    """ref_clk, ref_late, div_clk and clk_out of the synthetic loop, ending
    2 ns after the last compared rise as the transistor run does. The phase
    errors are those at ref_late, which follows ref_clk by REPLICA."""
    errors, _, osc = synthetic_loop(swapped, windows=cycles + 1)
    start = 40e-9
    osc = osc + start
    refs = start + np.arange(cycles) * T_REF
    signals = {"ref_clk": (refs - REPLICA, T_REF / 2), "ref_late": (refs, T_REF / 2),
               "div_clk": (osc[::NDIV], T_REF / 2),
               "clk_out": (osc, T_REF / NDIV / 2)}

    def corners(rises, high):
        return np.sort(np.concatenate([rises, rises + edge, rises + high, rises + high + edge]))

    stop = refs[-1] + 2e-9
    time = np.unique(np.concatenate([np.arange(0.0, stop, 50e-12)]
                                    + [corners(*signal) for signal in signals.values()]))
    time = time[time <= stop]
    data = {"time": time}
    for name, (rises, high) in signals.items():
        points = np.concatenate([[0.0], corners(rises, high)])
        levels = np.concatenate([[0.0], np.tile([0.0, vdd, vdd, 0.0], rises.size)])
        data[f"v({name})"] = np.interp(time, points, levels)
    return data, {"clock": start - REPLICA - T_REF / 2}, errors[:cycles]


@pytest.mark.parametrize("swapped", [False, True])
def test_loop_bench_figures(swapped):
    from benches import loop

    data, start, errors = waveforms(swapped)
    found = loop.locked_edges(data, 1.2, start, loop.LOCKED_CYCLES)
    np.testing.assert_allclose(found["errors"], errors, atol=0.01 * PS)
    assert list(loop.divided_counts(found)) == [NDIV] * (loop.LOCKED_CYCLES - 1)
    judged, wrong, decided, _ = loop.correction_check(found, 1.8 * PS, 0.94)
    assert decided == loop.LOCKED_CYCLES - loop.RESTART_WINDOWS - 2
    if swapped:
        assert wrong > 0
    else:
        assert wrong == 0


def test_loop_bench_short_run_fails():
    from benches import loop, spice

    data, start, _ = waveforms(False, cycles=12)
    with pytest.raises(spice.SpiceError):
        loop.locked_edges(data, 1.2, start, loop.LOCKED_CYCLES)
