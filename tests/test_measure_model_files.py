# ----------------------------------------------------------------------------
# test_measure_model_files.py    tests of the model's table and parameters
# ----------------------------------------------------------------------------
import pathlib

import pytest

from measure.model_files import (PARAMS, assemble_table, lock_code, read_params, read_table,
                                 write_params, write_table)

# The table cases are written by tests/cases/measure_model_tables.py.
CASES = pathlib.Path(__file__).parent / "cases"
PS = 1e-12


def survey(scale=1.0):
    return [(c, f, scale * 1700e-12 / (1 + 0.07 * c) * (1 + 0.0015 * f))
            for c in range(16) for f in (0, 56, 63)]


# ----------------------------------------------------------------------------
# Period table
# ----------------------------------------------------------------------------
def test_later_set_replaces_earlier():
    local = [(5, 56, 1.366e-9), (5, 30, 1.31e-9)]
    rows = dict(((c, f), p) for c, f, p in assemble_table(survey(), local))
    assert rows[(5, 56)] == pytest.approx(1.366e-9)
    assert rows[(5, 30)] == pytest.approx(1.31e-9)
    rows = dict(((c, f), p) for c, f, p in assemble_table(local, survey()))
    assert rows[(5, 56)] == pytest.approx(1700e-12 / 1.35 * (1 + 0.0015 * 56))


def test_table_needs_every_band_and_code():
    with pytest.raises(ValueError):
        assemble_table([row for row in survey() if row[0] != 9])
    with pytest.raises(ValueError):
        assemble_table([row for row in survey() if row[:2] != (3, 63)])


def test_table_period_falling_with_fine_code_fails():
    with pytest.raises(ValueError):
        assemble_table(survey(), [(4, 60, 1.0e-9)])


def test_table_round_trip_in_ps(tmp_path):
    path = tmp_path / "period_table.csv"
    write_table(path, survey())
    lines = path.read_text().splitlines()
    assert lines[0] == "c,f,period_ps"
    assert lines[1] == "0,0,1700.0000"
    back = read_table(path)
    assert back == [pytest.approx(row) for row in sorted(survey())]


def test_table_case_reads():
    rows = read_table(CASES / "measure_model_table_survey.csv")
    assert len(rows) == 48
    assert rows[0] == pytest.approx((0, 0, 1700 * PS))


@pytest.mark.parametrize("name", ["measure_model_table_band_7_no_56.csv",
                                  "measure_model_table_garbled.csv",
                                  "measure_model_table_no_header.csv",
                                  "measure_model_table_absent.csv"])
def test_table_bad_case_fails(name):
    with pytest.raises((ValueError, OSError)):
        read_table(CASES / name)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def test_params_written_in_order(tmp_path):
    path = tmp_path / "model_params.txt"
    values = {name: index + 0.5 for index, name in enumerate(reversed(PARAMS))}
    assert write_params(path, values, ["corner typ"]) == []
    lines = path.read_text().splitlines()
    assert lines[0] == "# corner typ"
    assert [line.split(" = ")[0] for line in lines[1:]] == list(PARAMS)
    assert read_params(path) == pytest.approx(values)


def test_params_missing_are_returned_and_not_written(tmp_path):
    path = tmp_path / "model_params.txt"
    missing = write_params(path, {"dither_lsb": 0.95, "receiver_delay_ps": 180.0})
    assert missing == [name for name in PARAMS if name not in ("dither_lsb", "receiver_delay_ps")]
    assert "bias_wake_ns" not in path.read_text()
    with pytest.raises(ValueError):
        read_params(path)


def test_params_unknown_or_not_finite_fail(tmp_path):
    with pytest.raises(ValueError):
        write_params(tmp_path / "p.txt", {"dither_step": 1.0})
    with pytest.raises(ValueError):
        write_params(tmp_path / "p.txt", {"dither_lsb": float("nan")})


def test_params_case_reads():
    values = read_params(CASES / "measure_model_params_good.txt")
    assert values["detector_offset_ps"] == pytest.approx(-1.05)
    assert values["code_latency_cycles"] == 3


@pytest.mark.parametrize("name", ["measure_model_params_missing.txt",
                                  "measure_model_params_garbled.txt",
                                  "measure_model_params_repeated.txt",
                                  "measure_model_params_absent.txt"])
def test_params_bad_case_fails(name):
    with pytest.raises((ValueError, OSError)):
        read_params(CASES / name)


# ----------------------------------------------------------------------------
# The model's own readers take what the bench writes
# ----------------------------------------------------------------------------
def test_model_runner_reads_written_files(tmp_path):
    from model import run_model

    rows = survey() + [(4, 29, 1700e-12 / 1.28 * (1 + 0.0015 * 29))]
    write_table(tmp_path / "period_table.csv", rows)
    table = run_model.read_table(tmp_path / "period_table.csv")
    for coarse, fine, period in rows:
        assert table[coarse, fine] == pytest.approx(period, abs=1e-16)
    values = {name: index + 0.25 for index, name in enumerate(PARAMS)}
    assert write_params(tmp_path / "model_params.txt", values, ["corner typ"]) == []
    assert run_model.read_params(tmp_path / "model_params.txt") == pytest.approx(values)


# ----------------------------------------------------------------------------
# Lock code
# ----------------------------------------------------------------------------
def local_band():
    """Band 4 of the survey with fine 28 to 31 added, a step of 1.99 ps."""
    return survey() + [(4, f, 1700e-12 / 1.28 * (1 + 0.0015 * f)) for f in range(28, 32)]


STEP_4 = 1700e-12 / 1.28 * 0.0015
T_29 = 1700e-12 / 1.28 * (1 + 0.0015 * 29)


def test_lock_code_fraction_of_the_step():
    # a quarter of the step above fine 29
    assert lock_code(local_band(), 4, T_29 + 0.25 * STEP_4, 1.0) == 16 * 29 + 4
    # a dither cell of half a step needs twice the fraction
    assert lock_code(local_band(), 4, T_29 + 0.25 * STEP_4, 0.5) == 16 * 29 + 8
    # just below fine 30 rounds up to it
    assert lock_code(local_band(), 4, T_29 + 0.99 * STEP_4, 1.0) == 16 * 30


def test_lock_code_outside_the_local_codes_fails():
    # between fine 0 and 56, where no adjacent codes were measured
    with pytest.raises(ValueError):
        lock_code(local_band(), 4, T_29 - 10 * STEP_4, 1.0)
    with pytest.raises(ValueError):
        lock_code(local_band(), 4, T_29, 0.0)
