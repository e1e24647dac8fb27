# ----------------------------------------------------------------------------
# test_model_blocks.py    known answers of the model's blocks
# ----------------------------------------------------------------------------
import pathlib
import subprocess

import pytest

from model import synthetic as synthetic_files

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests/cases"
BLOCKS = [ROOT / "model" / name for name in ("model_files.sv", "model_dco.sv",
                                             "model_dither_gate.sv", "model_divider.sv",
                                             "model_delay.sv", "model_detector.sv")]
BENCH  = CASES / "model_blocks_tb.sv"


needs_icarus = pytest.mark.usefixtures("icarus")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def build(folder, table, params):
    vvp = folder / "blocks.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(vvp), "-s", "model_blocks_tb",
               f'-Pmodel_blocks_tb.TABLE="{table}"', f'-Pmodel_blocks_tb.PARAMS="{params}"']
    proc = subprocess.run(command + [str(path) for path in BLOCKS + [BENCH]],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return vvp


def run(vvp, *arguments):
    proc = subprocess.run(["vvp", "-n", str(vvp)] + list(arguments), capture_output=True,
                          text=True, timeout=60)
    return proc.returncode, proc.stdout + proc.stderr


def results(vvp, *arguments):
    code, text = run(vvp, *arguments)
    assert code == 0, text
    assert "ERROR" not in text and "FATAL" not in text, text
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["result"]:
            values[words[1]] = float(words[2]) if len(words) > 2 else None
    return values


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synthetic")
    table, params = synthetic_files.write(folder)
    return build(folder, table, params)


def period(coarse, fine):
    return synthetic_files.period_ps(coarse, fine)


# ----------------------------------------------------------------------------
# DCO
# ----------------------------------------------------------------------------
@needs_icarus
def test_period_from_table_and_latency(synthetic):
    values = results(synthetic, "+test=period")
    assert values["period_ps"] == pytest.approx(period(7, 32), abs=1e-3)
    assert values["latency_ps"] == pytest.approx(876.0, abs=1e-3)


@needs_icarus
def test_dither_and_drift_lengthen_the_period(synthetic):
    step = period(7, 33) - period(7, 32)
    # frac 15 dithers 15 of every 16 periods, 18 of the 19 measured here
    dithered = results(synthetic, "+test=period", "+dither")["period_ps"]
    assert dithered - period(7, 32) == pytest.approx(18 / 19 * step, abs=2e-3)
    drifted = results(synthetic, "+test=period", "+drift=0.5")["period_ps"]
    assert drifted - period(7, 32) == pytest.approx(0.5 * step, abs=1e-3)
    drifted = results(synthetic, "+test=period", "+drift=-0.5")["period_ps"]
    assert drifted - period(7, 32) == pytest.approx(-0.5 * step, abs=1e-3)


@needs_icarus
def test_restart_before_bias_wake_is_an_assertion_failure(synthetic):
    code, text = run(synthetic, "+test=wake")
    assert "only 2.000 ns after pd fell" in text


@needs_icarus
def test_interpolated_codes(tmp_path):
    table, params = synthetic_files.write(tmp_path, codes=(0, 63))
    vvp = build(tmp_path, table, params)
    # fine 32 lies between the two given codes, on the line through them
    expected = period(7, 0) + 32 / 63 * (period(7, 63) - period(7, 0))
    assert results(vvp, "+test=period")["period_ps"] == pytest.approx(expected, abs=1e-3)


# ----------------------------------------------------------------------------
# Dither gate, divider, receiver, detector
# ----------------------------------------------------------------------------
@needs_icarus
def test_dither_carries_frac_of_16(synthetic):
    assert results(synthetic, "+test=dither")["dith_in_160"] == 50


@needs_icarus
def test_code_captured_at_latency_rise(synthetic):
    assert results(synthetic, "+test=latency")["capture_rise"] == 3


@needs_icarus
@pytest.mark.parametrize("order", [[], ["+run_first"]])
def test_restart_takes_the_code_of_its_fall(synthetic, order):
    # run, the code and a load toggle at one fall: the first osc rise after
    # the restart already runs at fine 40, whichever moves first
    values = results(synthetic, "+test=restart_code", *order)
    assert (values["first_code"], values["later_code"]) == (40, 40)


@needs_icarus
def test_divider_count_and_delay(synthetic):
    values = results(synthetic, "+test=divider")
    assert values["divided_ps"] == pytest.approx(20 * period(7, 32), abs=1e-2)
    assert values["first_edges"] == pytest.approx(20 * period(7, 32) + 150.0, abs=1e-2)
    assert values["delay_ps"] == pytest.approx(150.0, abs=1e-3)


@needs_icarus
@pytest.mark.parametrize("into, cycles", [(7.3, 19), (7.7, 20)])
def test_divider_realign_restarts_the_count(synthetic, into, cycles):
    # The count restarts at the first osc fall after the ref_late rise, and
    # the rise after that fall is the first of N. With osc high at the ref_late
    # rise that is the first rise after it, with osc low the second.
    values = results(synthetic, "+test=realign", f"+into={into}")
    assert values["realign_edges"] == pytest.approx(cycles * period(7, 32) + 150.0, abs=1e-2)


@needs_icarus
def test_receiver_delay(synthetic):
    assert results(synthetic, "+test=receiver")["receiver_ps"] == pytest.approx(250.0, abs=1e-3)


@needs_icarus
@pytest.mark.parametrize("skew, low, high", [(1.5, 40, 100), (2.5, 300, 360), (0.0, 0, 0),
                                             (4.0, 400, 400)])
def test_detector_offset_and_aperture(synthetic, skew, low, high):
    # offset 2 ps, sigma 0.5 ps: late in 16 % of 400 at 1.5 ps and 84 % at 2.5 ps
    lates = results(synthetic, "+test=detector", f"+skew={skew}")["lates"]
    assert low <= lates <= high


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------
@needs_icarus
@pytest.mark.parametrize("name, message", [
    ("model_params_garbled.txt", "garbled"),
    ("model_params_no_equals.txt", "not name = value"),
    ("model_params_missing_key.txt", "has no code_latency_cycles"),
    ("model_params_twice.txt", "2 times"),
    ("absent.txt", "cannot open"),
])
def test_bad_parameter_file_stops_the_run(tmp_path, name, message):
    table, _ = synthetic_files.write(tmp_path)
    vvp = build(tmp_path, table, CASES / name)
    code, text = run(vvp, "+test=period")
    assert code != 0
    assert message in text


@needs_icarus
@pytest.mark.parametrize("name, message", [
    ("model_table_garbled.csv", "garbled row"),
    ("model_table_no_header.csv", "no header"),
    ("model_table_one_code.csv", "2 needed"),
    ("absent.csv", "cannot open"),
])
def test_bad_table_stops_the_run(tmp_path, name, message):
    _, params = synthetic_files.write(tmp_path)
    vvp = build(tmp_path, CASES / name, params)
    code, text = run(vvp, "+test=period")
    assert code != 0
    assert message in text
