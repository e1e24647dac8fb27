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


# ---- core slots ---------------------------------------------------------------
@pytest.fixture
def slots(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "SLOT_DIR", tmp_path / "slots")
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    monkeypatch.setattr(spice, "cores", lambda: 3)
    (tmp_path / "slots").mkdir()
    return tmp_path / "slots"


def test_free_slots_known_answers():
    assert spice.free_slots(8, 6) == 2
    assert spice.free_slots(8, 0) == 8
    assert spice.free_slots(8, 8) == 1
    with pytest.raises(ValueError):
        spice.free_slots(0, 0)
    with pytest.raises(ValueError):
        spice.free_slots(8, -1)


def test_held_counts_locks_of_other_holders(slots):
    first = spice._take(slots / "loop0")
    second = spice._take(slots / "loop2")
    assert spice.held("loop", 3) == 2
    assert spice._take(slots / "loop0") is None
    spice.os.close(first)
    assert spice.held("loop", 3) == 1
    spice.os.close(second)
    assert spice.held("loop", 3) == 0


def test_background_run_takes_only_the_cores_the_loop_leaves(slots):
    loop = [spice._take(slots / f"loop{k}") for k in range(2)]
    with spice.core_slot(background=True):
        assert spice.held("run", 3) == 1
        # one core left by two loop runs on three: a second background run waits
        def second():
            with spice.core_slot(background=True):
                return spice.held("run", 3)
        with ThreadPoolExecutor(max_workers=1) as pool:
            waiting = pool.submit(second)
            spice.time.sleep(0.2)
            assert not waiting.done()
            for handle in loop:
                spice.os.close(handle)
            assert waiting.result(timeout=5) == 2
    assert spice.held("run", 3) == 0


def test_loop_runs_never_wait(slots):
    held = [spice._take(slots / f"run{k}") for k in range(3)]
    with spice.core_slot(background=False):
        assert spice.held("loop", 3) == 1
    assert spice.held("loop", 3) == 0
    for handle in held:
        spice.os.close(handle)
