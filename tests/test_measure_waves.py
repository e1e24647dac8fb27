# ----------------------------------------------------------------------------
# test_measure_waves.py    tests of the wrdata reader
# ----------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from measure import crossings, mean_power, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"


def test_names_and_columns():
    waves = read_wrdata(CASES / "measure_wrdata_ring.txt")
    assert list(waves) == ["time", "v(xdut.osc)", "i(vdd)"]
    assert all(vector.size == 21 for vector in waves.values())
    assert waves["time"][1] == pytest.approx(0.1e-9)
    assert waves["v(xdut.osc)"][1] == pytest.approx(0.24)
    assert waves["i(vdd)"][1] == pytest.approx(-2.5e-3)


def test_ring_edges_and_power_from_file():
    waves = read_wrdata(CASES / "measure_wrdata_ring.txt")
    t = waves["time"]
    rising = crossings(t, waves["v(xdut.osc)"], 0.6)
    falling = crossings(t, waves["v(xdut.osc)"], 0.6, rising=False)
    np.testing.assert_allclose(rising, [0.25e-9, 1.25e-9], rtol=1e-9)
    np.testing.assert_allclose(falling, [0.75e-9, 1.75e-9], rtol=1e-9)
    assert mean_power(t, waves["i(vdd)"], 1.2, 0.0, 2e-9) == pytest.approx(3e-3)


# ----------------------------------------------------------------------------
# Missing and garbled files
# ----------------------------------------------------------------------------
def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(ValueError):
        read_wrdata(path)


@pytest.mark.parametrize("name", [
    "measure_wrdata_names_only.txt",
    "measure_wrdata_no_names.txt",
    "measure_wrdata_ragged.txt",
    "measure_wrdata_text.txt",
])
def test_garbled_file(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)


def test_repeated_name(tmp_path):
    path = tmp_path / "repeated.txt"
    path.write_text(" time v(a) v(a)\n 0.0 1.0 2.0\n 1.0 1.0 2.0\n")
    with pytest.raises(ValueError):
        read_wrdata(path)
