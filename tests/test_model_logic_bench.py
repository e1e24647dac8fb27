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
    assert bench.out_of_range("fast") == []
