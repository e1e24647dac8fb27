# ----------------------------------------------------------------------------
# test_model_logic_bench.py    helpers and short cases of the logic bench
# ----------------------------------------------------------------------------
import pytest

from model import logic_bench
from model.run_model import Record

needs_icarus = pytest.mark.usefixtures("icarus")


def test_state_and_reads():
    records = [Record("1 0 0 - 0 0 1 0 8 56 0 4 2080 read_02=1e01"),
               Record("2 0 0 - 0 1 1 0 7 32 8 4 42c3 wake read_02=1e05 read_01=0014"),
               Record("3 0 0 - 0 1 1 0 7 32 8 4 42c3")]
    assert [logic_bench.state(record) for record in records] == [2, 4, 4]
    assert logic_bench.reads(records, 0x02) == [0x1E01, 0x1E05]
    assert logic_bench.reads(records, 0x01) == [0x0014]
    assert logic_bench.reads(records, 0x08) == []


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return logic_bench.Bench(tmp_path_factory.mktemp("logic"))


@needs_icarus
def test_refused_writes_case(bench):
    assert bench.refused() == []


@needs_icarus
def test_range_case(bench):
    assert bench.out_of_range("fast", 0.10) == []


# ---- order of a restart after pd falls ---------------------------------------
def wake_records(run_fall=3, active_fall=4, held=(31, 5)):
    """A wake at record 2: pd falls there, run rises at run_fall, the loop is
    active from active_fall, the first divided edge at record 5."""
    records = []
    for index in range(8):
        pd = index < 2
        run = index >= run_fall
        active = 0x0200 if index >= active_fall else 0
        fine, frac = (31, 13) if index <= run_fall else held if index < 5 else (31, 4)
        error = "-" if index < 5 else "1000"
        status = (6 << 12 if pd else 4 << 12) | active
        records.append(Record(f"{index} 0 0 {error} 0 0 {int(run)} {int(pd)} 7 {fine} {frac} "
                              f"4 {status:04x}"))
    return records


def test_restart_order_known_answer():
    assert logic_bench.restart_order(wake_records(), 2, (7, 501)) == []


def test_restart_order_run_at_the_fall_of_pd_fails():
    failures = logic_bench.restart_order(wake_records(run_fall=2), 2, (7, 501))
    assert len(failures) == 1 and "run rose at fall 0" in failures[0]


def test_restart_order_decision_before_the_first_edge_fails():
    failures = logic_bench.restart_order(wake_records(active_fall=3), 2, (7, 501))
    assert len(failures) == 1 and "acted at falls [2]" in failures[0]


def test_restart_order_codes_moved_or_pd_low_fails():
    assert logic_bench.restart_order(wake_records(held=(31, 6)), 2, (7, 501))
    assert logic_bench.restart_order(wake_records(), 2, (7, 502))
    assert "tests no wake" in logic_bench.restart_order(wake_records(), 3, (7, 501))[0]
    records = wake_records()[:5]
    assert logic_bench.restart_order(records, 2, (7, 501)) == ["no divided edge after the restart"]
