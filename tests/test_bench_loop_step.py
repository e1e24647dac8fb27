# ----------------------------------------------------------------------------
# test_bench_loop_step.py    loop bench step run helpers
# ----------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from benches import loop, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_gears_after_each_compared_fall():
    # rises 12.5 ns before each fall from 67.972 ns on; the last rise has no fall
    matched = np.array([55.5, 80.5, 105.5, 130.5, 155.5]) * 1e-9
    assert loop.trace_gears(CASES / "bench_loop_trace.txt", matched) == [0, 0, 1, 2]


def test_gear_missing_after_a_rise_fails():
    matched = np.array([55.5, 80.5, 180.5, 205.5]) * 1e-9
    with pytest.raises(spice.SpiceError):
        loop.trace_gears(CASES / "bench_loop_trace.txt", matched)


@pytest.mark.parametrize("name", ["bench_loop_trace_garbled.txt", "absent.txt"])
def test_garbled_or_missing_trace_fails(name):
    with pytest.raises((ValueError, OSError)):
        loop.trace_gears(CASES / name, np.array([55.5, 80.5]) * 1e-9)


def test_step_settings():
    assert 1 <= loop.STEP_CYCLE < loop.STEP_CYCLES
    assert loop.STEP_CYCLES - loop.STEP_CYCLE == loop.STEP_AFTER
    assert dict(loop.GEAR_WRITES) == {0x03: 0x0041, 0x04: 0x0121, 0x05: 0x0041, 0x06: 0x0141}


CODES = {"coarse": 5, "icode": 847, "dither": 0.994, "latency": 869.1e-12, "delay": 225.5e-12,
         "stopped": 1}
FIGURES = {"offset": -1.5e-12, "aperture": 0.4e-12, "receiver_delay": 180e-12}


def test_step_model_takes_the_measured_code_latency():
    params, notes = loop.step_params(CODES, FIGURES, 900e-12, 2)
    assert params["code_latency_cycles"] == 2
    assert params["replica_delay_ps"] == pytest.approx(900.0)
    assert params["detector_offset_ps"] == pytest.approx(-1.5)
    assert any("code_latency_cycles 2" in note and "fine 52" in note for note in notes)
    assert loop.step_params(CODES, FIGURES, 900e-12, 3)[0]["code_latency_cycles"] == 3


@pytest.mark.parametrize("latency", [0, 16, 2.5, None, True])
def test_step_model_latency_unmeasured_or_garbled_fails(latency):
    with pytest.raises((spice.SpiceError, TypeError)):
        loop.step_params(CODES, FIGURES, 900e-12, latency)


def test_step_model_without_a_detector_figure_fails():
    with pytest.raises(KeyError):
        loop.step_params(CODES, {"offset": 0.0, "aperture": 0.0}, 900e-12, 2)
