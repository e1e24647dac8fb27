# ----------------------------------------------------------------------------
# test_model_runner.py    parameter files, placement and runs of the model
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from model import run_model
from model import synthetic as synthetic_files

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
PS    = 1e-12


needs_icarus = pytest.mark.usefixtures("icarus")


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    return synthetic_files.write(tmp_path_factory.mktemp("synthetic"))


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------
def test_params_read(synthetic):
    params = run_model.read_params(synthetic[1])
    assert params["restart_latency_ps"] == 876.0
    assert params["code_latency_cycles"] == 3
    assert sorted(params) == sorted(run_model.PARAMETER_KEYS)


@pytest.mark.parametrize("name", ["model_params_garbled.txt", "model_params_no_equals.txt",
                                  "model_params_missing_key.txt", "model_params_twice.txt",
                                  "absent.txt"])
def test_bad_params_raise(name):
    with pytest.raises(run_model.ModelError):
        run_model.read_params(CASES / name)


def test_table_read_and_interpolated(tmp_path):
    table, _ = synthetic_files.write(tmp_path, codes=(0, 63))
    periods = run_model.read_table(table)
    assert periods[7, 0] == pytest.approx(synthetic_files.period_ps(7, 0) * PS, rel=1e-6)
    expected = synthetic_files.period_ps(7, 0) + 32 / 63 * (
        synthetic_files.period_ps(7, 63) - synthetic_files.period_ps(7, 0))
    assert periods[7, 32] == pytest.approx(expected * PS, rel=1e-6)


def test_table_extended_beyond_end_codes(tmp_path):
    table, _ = synthetic_files.write(tmp_path, codes=(8, 16))
    periods = run_model.read_table(table)
    step = synthetic_files.period_ps(3, 16) - synthetic_files.period_ps(3, 8)
    assert periods[3, 0] == pytest.approx((synthetic_files.period_ps(3, 8) - step) * PS,
                                          rel=1e-6)
    assert periods[3, 24] == pytest.approx((synthetic_files.period_ps(3, 16) + step) * PS,
                                           rel=1e-6)


@pytest.mark.parametrize("name", ["model_table_garbled.csv", "model_table_no_header.csv",
                                  "model_table_one_code.csv", "absent.csv"])
def test_bad_table_raises(name):
    with pytest.raises(run_model.ModelError):
        run_model.read_table(CASES / name)


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
def test_period_with_fraction_and_dither_step(synthetic):
    table = run_model.read_table(synthetic[0])
    step = (synthetic_files.period_ps(7, 33) - synthetic_files.period_ps(7, 32)) * PS
    params = {"dither_lsb": 0.9}
    assert run_model.period(table, params, 7, 32 * 16 + 8) == pytest.approx(
        synthetic_files.period_ps(7, 32) * PS + 0.5 * 0.9 * step, rel=1e-9)


def test_code_for_800_mhz(synthetic):
    table = run_model.read_table(synthetic[0])
    params = run_model.read_params(synthetic[1])
    coarse, integral = run_model.code_for(table, params, 1250 * PS)
    assert (coarse, integral // 16) == (7, 32)
    assert run_model.period(table, params, coarse, integral) == pytest.approx(1250 * PS,
                                                                              abs=0.06 * PS)
    with pytest.raises(run_model.ModelError):
        run_model.code_for(table, params, 3000 * PS)


def test_between_mid_codes(synthetic):
    table = run_model.read_table(synthetic[0])
    period = run_model.between_mid_codes(table, 20) / 20
    middle = [synthetic_files.period_ps(c, 32) * PS for c in (7, 8)]
    assert period == pytest.approx(sum(middle) / 2, rel=1e-9)


def test_record_read():
    record = run_model.Record("12 100 200 -1500 0 1 1 0 7 32 5 4 42c3 wake")
    assert (record.error, record.lock, record.coarse, record.fine, record.frac, record.p) \
        == (-1.5e-12, True, 7, 32, 5, 4)
    assert (record.status, record.gear, record.marks) == (0x42c3, 3, ["wake"])


def test_record_garbled():
    with pytest.raises(run_model.ModelError):
        run_model.Record("12 100 200 - 0 1 1")
    with pytest.raises(run_model.ModelError):
        run_model.Record("12 100 200 x 0 1 1 0 7 32 0 4 02c3")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
@pytest.fixture
def at_1250(synthetic, tmp_path):
    """Model, table, parameters and the code of 1250 ps on the synthetic files."""
    table = run_model.read_table(synthetic[0])
    params = run_model.read_params(synthetic[1])
    model = run_model.Model(*synthetic, tmp_path)
    return (model, table, params) + run_model.code_for(table, params, 1250 * PS)


@needs_icarus
def test_step_response_sign_and_size(at_1250):
    model, table, params, coarse, integral = at_1250
    response = dict(run_model.step_response(model, table, params, coarse, integral,
                                            after=24))
    # a late reference makes the divided edge early by the step at once
    assert -35 < response[1] < -15
    assert -105 < response[4] < -70
    # the loop turns the phase back through zero within 20 cycles
    assert min(abs(response[cycle]) for cycle in range(5, 21)) < 20
    assert model.failures == []


@needs_icarus
def test_preset_step_from_given_codes_gears_and_phase(at_1250):
    model, _, _, coarse, integral = at_1250
    narrow = [(0x03, 0x0041), (0x04, 0x0121), (0x05, 0x0041), (0x06, 0x0141)]
    run = run_model.preset_step(model, coarse, integral, narrow, 2, 50.0, 15,
                                start_phase_ps=12.0)
    errors = run["errors"] / PS
    assert errors.shape == (15,)
    assert errors[0] == pytest.approx(12.0, abs=0.01)
    # two late decisions speed the ring, then the edge comes early by the step
    # and the loop's own move of about 6 ps
    assert 6 < errors[1] < 11
    assert -62 < errors[2] - errors[1] < -52
    assert np.all(errors[2:12] < -10) and errors[-1] > 0
    # acquisition up to the sign change at the step, then tracking
    assert run["gears"] == [0, 0, 1] + [2] * 12
    assert model.failures == []


@needs_icarus
def test_preset_step_refuses_a_step_at_the_first_comparison(synthetic, tmp_path):
    model = run_model.Model(*synthetic, tmp_path)
    with pytest.raises(run_model.ModelError):
        run_model.preset_step(model, 7, 512, [], 0, 50.0, 15)


@needs_icarus
def test_runner_spur_case(synthetic, tmp_path):
    command = [sys.executable, str(ROOT / "model/run_model.py"), "--table", str(synthetic[0]),
               "--params", str(synthetic[1]), "--out", str(tmp_path), "--cases", "spur"]
    proc = subprocess.run(command, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    figures = [line for line in proc.stdout.splitlines() if line.startswith("ref_spur_dbc = ")]
    assert len(figures) == 1
    assert -120 < float(figures[0].split("=")[1]) < -35


def test_runner_fails_on_missing_table(synthetic, tmp_path):
    command = [sys.executable, str(ROOT / "model/run_model.py"), "--table",
               str(tmp_path / "absent.csv"), "--params", str(synthetic[1]), "--out",
               str(tmp_path)]
    proc = subprocess.run(command, capture_output=True, text=True)
    assert proc.returncode != 0
    assert "missing" in proc.stdout + proc.stderr


@needs_icarus
def test_cold_start_and_relock_units(tmp_path):
    # restart error 5 ps through a replica 5 ps short of the synthetic restart
    # latency and divider delay: the search locks in about 10 us, relock in a
    # few cycles
    files = synthetic_files.write(tmp_path, replica_delay_ps=1021.0)
    table = run_model.read_table(files[0])
    params = run_model.read_params(files[1])
    model = run_model.Model(*files, tmp_path)
    microseconds, _ = run_model.cold_start(model, table, 20, "nominal")
    assert 8.0 < microseconds < 15.0
    cycles, _, relock_gear = run_model.relock(model, table, params, 20, "search", 0.5)
    assert 4.4 < cycles < 12.0
    assert relock_gear


@needs_icarus
def test_cold_start_without_lock_gives_the_run_length(tmp_path):
    # a detector offset of 40 ps puts every locked 4-cycle mean beyond the
    # 25 ps window, so the case ends unlocked and its figure is the run's
    # length, 1200 reference cycles, beyond the row's 20 us
    files = synthetic_files.write(tmp_path, replica_delay_ps=1021.0, detector_offset_ps=40.0)
    table = run_model.read_table(files[0])
    model = run_model.Model(*files, tmp_path)
    microseconds, name = run_model.cold_start(model, table, 20, "nominal")
    assert 29.0 < microseconds < 30.5
    assert "no lock" in name


@needs_icarus
def test_runner_prints_failing_figures_when_no_case_locks(tmp_path):
    files = synthetic_files.write(tmp_path, replica_delay_ps=1021.0, detector_offset_ps=40.0)
    command = [sys.executable, str(ROOT / "model/run_model.py"), "--table", str(files[0]),
               "--params", str(files[1]), "--out", str(tmp_path), "--cases", "cold_start,spur"]
    proc = subprocess.run(command, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    found = {line.split(" = ")[0]: float(line.split(" = ")[1])
             for line in proc.stdout.splitlines() if " = " in line and not line.startswith("model:")}
    assert found["cold_start_us"] > 20.0
    assert found["model_assertion_failures"] >= 0
    # the spur needs a locked span, so its row is left unprinted and named
    assert "ref_spur_dbc" not in found
    assert "reference spur could not be measured" in proc.stdout
