# ----------------------------------------------------------------------------
# test_bench_spice.py    ngspice run helpers
# ----------------------------------------------------------------------------
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from benches import spice


@pytest.fixture
def kit(monkeypatch, tmp_path):
    osdi = tmp_path / "pdk/ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi.mkdir(parents=True)
    for name in ("psp103.osdi", "psp103_nqs.osdi"):
        (osdi / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


def test_spiceinit_written_whole_by_runs_at_once(kit):
    folder = kit / "run"
    folder.mkdir()
    with ThreadPoolExecutor(max_workers=4) as pool:
        list(pool.map(lambda _: spice.write_spiceinit(folder), range(40)))
    assert [p.name for p in folder.iterdir()] == [".spiceinit"]
    text = (folder / ".spiceinit").read_text()
    assert text.startswith("set num_threads=1\n")
    assert text.count("osdi ") == 4


def test_spiceinit_without_the_kit_models_fails(kit):
    (kit / "pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi").unlink()
    with pytest.raises(spice.SpiceError):
        spice.write_spiceinit(kit)


# ---- processor time -----------------------------------------------------------
def test_processor_note_is_no_figure():
    # 1234.4 s prints whole, on a note line that no 'name = number' reader takes
    line = spice.processor_note("dco", 1234.4)
    assert line == "note: dco bench processor time 1234 s, its ngspice runs included"
    assert spice.values(line) == {}
    assert "=" not in line


def test_processor_note_refuses_a_garbled_time():
    for seconds in (-1.0, float("nan")):
        with pytest.raises(ValueError):
            spice.processor_note("dco", seconds)


def test_processor_seconds_counts_a_waited_child():
    # a child that spins for about 0.3 s of processor time adds it
    before = spice.processor_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\n"
                    "while time.process_time() < end: pass"], check=True)
    added = spice.processor_seconds() - before
    assert 0.28 < added < 0.45
