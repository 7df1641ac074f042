import pytest

from conftest import CASES, ROOT
from gusset_bits import columns
from gusset_bits.columns import ColumnError

CASE = CASES / "columns"


def problems(name):
    return columns.problems((CASE / name).read_text())


def test_latch_ports_come_from_the_cdl():
    assert columns.latch_ports() == ["BL", "BLB", "CLK", "LOAD", "Q", "VDD", "VSS"]


def test_one_load_on_each_bit_line_passes():
    assert problems("one_load_each.sp") == []


def test_open_load_fails():
    assert problems("load_open.sp") == ["Xlatch1: LOAD is on spare, not on its bit line bl1"]


def test_two_loads_on_one_line_fail():
    assert problems("two_loads.sp") == ["bit line bl1 has 2 loads"]


def test_instance_with_the_old_ports_fails():
    assert problems("old_ports.sp") == ["Xlatch1: 6 nodes for the 7 ports of gsb_pufsa_1"]


@pytest.mark.parametrize("name", ["no_latch.sp", "garbled.sp"])
def test_unreadable_netlist_fails(name):
    with pytest.raises(ColumnError):
        problems(name)


LATCH_BENCHES = [path for path in sorted((ROOT / "benches").glob("*.sp"))
                 if columns.LATCH in path.read_text()]


def test_some_bench_holds_a_sense_latch():
    assert LATCH_BENCHES


@pytest.mark.parametrize("bench", LATCH_BENCHES, ids=lambda path: path.name)
def test_benches_give_each_column_one_load(bench):
    assert columns.problems(bench.read_text()) == []
