# ----------------------------------------------------------------------------
# test_measure_step_response.py    model agreement after a phase step
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import step_response

PS = 1e-12

# ---- a response by hand -----------------------------------------------------
# 50 ps step at cycle 2 from 12 ps, then a slew back through zero
TRANSISTOR = np.array([12, 8, -43, -45, -44, -40, -34, -26, -17, -8, 1, 8, 13, 15]) * PS
STEP       = 50 * PS


def test_known_answer():
    # moves the means of cycles 9 to 11 by 2 ps, 12 by 3 ps and 13 by 1 ps
    model = TRANSISTOR.copy()
    model[9] += 8 * PS
    model[12] += 4 * PS
    pct, cycle, model_mean, transistor_mean = step_response.step_error_pct(
        model, TRANSISTOR, 2, STEP)
    assert pct == pytest.approx(6.0)
    assert cycle == 12
    assert transistor_mean == pytest.approx(np.mean(TRANSISTOR[9:13]))
    assert model_mean - transistor_mean == pytest.approx(3 * PS)


def test_same_response_agrees():
    pct, _, _, _ = step_response.step_error_pct(TRANSISTOR, TRANSISTOR, 2, STEP)
    assert pct == 0.0


def test_factor_of_two_caught():
    # a model with twice the response differs by the transistor mean itself
    pct, cycle, _, _ = step_response.step_error_pct(2 * TRANSISTOR, TRANSISTOR, 2, STEP)
    means = np.convolve(TRANSISTOR, np.ones(4) / 4, "valid")
    assert pct == pytest.approx(100 * np.max(np.abs(means)) / STEP)
    assert pct > 80
    assert cycle == 3 + int(np.argmax(np.abs(means)))


def test_swapped_sign_fails():
    with pytest.raises(ValueError, match="model run"):
        step_response.step_error_pct(-TRANSISTOR, TRANSISTOR, 2, STEP)
    with pytest.raises(ValueError, match="transistor run"):
        step_response.step_error_pct(TRANSISTOR, -TRANSISTOR, 2, STEP)


def test_step_of_other_sign():
    pct, _, _, _ = step_response.step_error_pct(-TRANSISTOR, -TRANSISTOR + 4 * PS, 2, -STEP)
    assert pct == pytest.approx(8.0)


def test_missed_step_fails():
    flat = np.full(TRANSISTOR.size, 3 * PS)
    with pytest.raises(ValueError, match="model run"):
        step_response.step_error_pct(flat, TRANSISTOR, 2, STEP)


@pytest.mark.parametrize("where", [3, 12])
def test_worst_picked_in_both_orders(where):
    # an early and a late gap of unequal size, the larger one at where
    model = TRANSISTOR.copy()
    model[3] += (12 if where == 3 else 4) * PS
    model[12] -= (12 if where == 12 else 4) * PS
    forward = step_response.step_error_pct(model, TRANSISTOR, 2, STEP)
    backward = step_response.step_error_pct(TRANSISTOR, model, 2, STEP)
    assert forward[0] == pytest.approx(6.0) and backward[0] == pytest.approx(6.0)
    assert forward[1] == backward[1]
    assert where <= forward[1] <= where + 3
    assert forward[2] == pytest.approx(backward[3]) and forward[3] == pytest.approx(backward[2])


def test_means_before_the_step_left_out():
    # a gap at cycle 0 reaches only the means of cycles 3 and before, so a
    # step at cycle 5 never sees it, and a step at cycle 2 does
    late = np.concatenate([[12, 10, 9, 8, 8], TRANSISTOR[2:] / PS]) * PS
    model = late.copy()
    model[0] += 40 * PS
    assert step_response.step_error_pct(model, late, 5, STEP)[0] == 0.0
    model = TRANSISTOR.copy()
    model[0] += 40 * PS
    assert step_response.step_error_pct(model, TRANSISTOR, 2, STEP)[:2] == (
        pytest.approx(20.0), 3)


@pytest.mark.parametrize("model, transistor, cycle, step", [
    ([], TRANSISTOR, 2, STEP),
    (TRANSISTOR[:-1], TRANSISTOR, 2, STEP),
    (np.where(np.arange(TRANSISTOR.size) == 5, np.nan, TRANSISTOR), TRANSISTOR, 2, STEP),
    (TRANSISTOR.reshape(2, 7), TRANSISTOR.reshape(2, 7), 2, STEP),
    (["a"] * TRANSISTOR.size, TRANSISTOR, 2, STEP),
    (TRANSISTOR, TRANSISTOR, 0, STEP),
    (TRANSISTOR, TRANSISTOR, TRANSISTOR.size, STEP),
    (TRANSISTOR, TRANSISTOR, 2.0, STEP),
    (TRANSISTOR, TRANSISTOR, 2, 0.0),
    (TRANSISTOR, TRANSISTOR, 2, np.nan),
    (TRANSISTOR[:3], TRANSISTOR[:3], 2, STEP),
])
def test_missing_or_garbled_input_fails(model, transistor, cycle, step):
    with pytest.raises(ValueError):
        step_response.step_error_pct(model, transistor, cycle, step)
