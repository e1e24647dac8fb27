# ----------------------------------------------------------------------------
# test_bench_spice.py    ngspice run helpers
# ----------------------------------------------------------------------------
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
