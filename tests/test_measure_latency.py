# ----------------------------------------------------------------------------
# test_measure_latency.py    tests of delays, latencies and settling
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.latency import (code_latency_cycles, edge_delay, restart_latency, settling_time,
                             stopped_level)

NS = 1e-9
PS = 1e-12


# ----------------------------------------------------------------------------
# Restart latency
# ----------------------------------------------------------------------------
def test_restart_latency_from_release():
    osc = 1.8 * NS + np.arange(5) * 1.25 * NS
    latency, release = restart_latency([0.3 * NS], [1.0 * NS, 26 * NS], osc)
    assert release == pytest.approx(1.0 * NS)
    assert latency == pytest.approx(0.8 * NS)


def test_restart_latency_skips_reference_before_run():
    # a reference rise before run rose releases nothing
    osc = np.array([0.5, 27.1, 28.0]) * NS
    latency, release = restart_latency([5 * NS], [1 * NS, 26 * NS], osc)
    assert release == pytest.approx(26 * NS)
    assert latency == pytest.approx(1.1 * NS)


def test_restart_latency_needs_run_and_osc():
    with pytest.raises(ValueError):
        restart_latency([], [1 * NS], [2 * NS])
    with pytest.raises(ValueError):
        restart_latency([0.3 * NS], [1 * NS], [0.5 * NS])
    with pytest.raises(ValueError):
        restart_latency([30 * NS], [1 * NS, 26 * NS], [27 * NS])


# ----------------------------------------------------------------------------
# Edge delay
# ----------------------------------------------------------------------------
def test_edge_delay_median_of_lags():
    assert edge_delay([0, 1 * NS, 2 * NS], [1.2 * NS, 2.3 * NS]) == pytest.approx(0.25 * NS)


def test_edge_delay_from_latest_launch_not_earliest():
    # launches 1.25 ns apart, arrival 150 ps after the third
    launch = np.arange(10) * 1.25 * NS
    assert edge_delay(launch, [2.65 * NS]) == pytest.approx(150 * PS)


def test_edge_delay_window():
    launch = np.arange(40) * 1.0 * NS
    arrive = np.array([5.1, 20.3, 35.2]) * NS
    assert edge_delay(launch, arrive, 10 * NS, 30 * NS) == pytest.approx(0.3 * NS)
    with pytest.raises(ValueError):
        edge_delay(launch, arrive, 21 * NS, 34 * NS)


def test_edge_delay_needs_edges():
    with pytest.raises(ValueError):
        edge_delay([1 * NS], [])
    with pytest.raises(ValueError):
        edge_delay([5 * NS], [1 * NS])


# ----------------------------------------------------------------------------
# Code latency
# ----------------------------------------------------------------------------
def test_code_latency_counts_rises_to_change():
    osc = np.arange(1, 20) * 1.0 * NS
    # toggle at 3.5 ns, bank changes 40 ps after the rise at 6 ns: rises 4, 5, 6
    assert code_latency_cycles(osc, 3.5 * NS, 6.04 * NS) == 3
    assert code_latency_cycles(osc, 3.5 * NS, 4.04 * NS) == 1


def test_code_latency_order_matters():
    osc = np.arange(1, 20) * 1.0 * NS
    with pytest.raises(ValueError):
        code_latency_cycles(osc, 6.04 * NS, 3.5 * NS)
    with pytest.raises(ValueError):
        code_latency_cycles(osc, 3.2 * NS, 3.6 * NS)


# ----------------------------------------------------------------------------
# Bias wake time
# ----------------------------------------------------------------------------
def wake(tau, final=0.45, start=0.0, t_start=10 * NS, stop=200 * NS):
    t = np.linspace(0, stop, 20001)
    v = np.where(t < t_start, start, final + (start - final) * np.exp(-(t - t_start) / tau))
    return t, v


def test_wake_time_of_an_exponential():
    # 1 % of the final value from a full step takes ln(100) time constants
    t, v = wake(5 * NS)
    assert settling_time(t, v, 10 * NS) == pytest.approx(5 * NS * np.log(100), rel=2e-3)


def test_wake_time_from_above():
    t, v = wake(4 * NS, final=0.45, start=0.9)
    assert settling_time(t, v, 10 * NS) == pytest.approx(4 * NS * np.log(100), rel=2e-3)


def test_wake_time_never_out_is_zero():
    t = np.linspace(0, 100 * NS, 101)
    assert settling_time(t, np.full(101, 0.45), 10 * NS) == 0.0


def test_wake_record_too_short_fails():
    t, v = wake(40 * NS, stop=200 * NS)
    with pytest.raises(ValueError):
        settling_time(t, v, 10 * NS)


def test_wake_garbled_input_fails():
    t, v = wake(5 * NS)
    with pytest.raises(ValueError):
        settling_time(t, v[:-1], 10 * NS)
    v = v.copy()
    v[50] = np.nan
    with pytest.raises(ValueError):
        settling_time(t, v, 10 * NS)
    with pytest.raises(ValueError):
        settling_time(t, np.zeros_like(t), 10 * NS)
    with pytest.raises(ValueError):
        settling_time(t, wake(5 * NS)[1], 300 * NS)


# ----------------------------------------------------------------------------
# Level while stopped
# ----------------------------------------------------------------------------
STOP_T = np.array([0.0, 0.1, 0.2, 0.29, 0.35, 0.5]) * NS


@pytest.mark.parametrize("high, low, level", [(1.19, 0.01, 1), (0.01, 1.19, 0)])
def test_stopped_level_reads_only_before_run(high, low, level):
    # the samples after run rises at 0.3 ns are the other rail and are left out
    v = np.array([high, high, high, high, low, low])
    assert stopped_level(STOP_T, v, 0.3 * NS, 1.2) == level


def test_stopped_level_is_not_a_factor_of_two_off():
    # half the supply is neither rail
    with pytest.raises(ValueError):
        stopped_level(STOP_T, np.full(6, 0.6), 0.3 * NS, 1.2)
    # a level right for a 0.6 V supply is not high at 1.2 V
    with pytest.raises(ValueError):
        stopped_level(STOP_T, np.full(6, 0.59), 0.3 * NS, 1.2)


def test_stopped_level_that_moves_fails():
    v = np.array([1.19, 0.01, 1.19, 1.19, 1.19, 1.19])
    with pytest.raises(ValueError):
        stopped_level(STOP_T, v, 0.3 * NS, 1.2)


@pytest.mark.parametrize("run_rise, vdd", [(0.0, 1.2), (0.3 * NS, 0.0)])
def test_stopped_level_without_samples_or_supply_fails(run_rise, vdd):
    with pytest.raises(ValueError):
        stopped_level(STOP_T, np.full(6, 1.19), run_rise, vdd)
