import importlib.util
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("trng_bench", ROOT / "benches" / "trng.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LOGS = CASES / "trng_bench"
SPAN = bench.SPAN


def read(name):
    return (LOGS / name).read_text()


def test_balance_is_the_negative_of_the_injected_difference():
    """A turning point at a negative charge means the latch itself leans toward TA high."""
    log = read("good.log")
    ceff = bench.read_capacitance(log)
    assert ceff == pytest.approx(2.0e-14)
    found = bench.read_balances(log, ceff, ["centre", "end"], -SPAN, SPAN)
    assert found["centre"] == pytest.approx(1.95e-3)
    assert found["end"] == pytest.approx(-29.05e-3)


@pytest.mark.parametrize("name", ["no_capacitance.log", "two_capacitances.log",
                                  "capacitance_out_of_range.log"])
def test_capacitance_must_be_one_sensible_line(name):
    with pytest.raises(bench.BenchError):
        bench.read_capacitance(read(name))


@pytest.mark.parametrize("name, error", [("missing_end.log", bench.BenchError),
                                         ("end_at_search_limit.log", bench.BenchError),
                                         ("garbled_balance.log", ValueError)])
def test_missing_garbled_or_unbracketed_balances_fail(name, error):
    with pytest.raises(error):
        bench.read_balances(read(name), 2.0e-14, ["centre", "end"], -SPAN, SPAN)


def test_cover_at_and_just_under_one():
    resolution = 2 * SPAN / 2 ** bench.COVER_STEPS
    assert bench.cover(0.010, 0.0, resolution) == pytest.approx(1.0)
    assert bench.cover(0.010, 0.000001, resolution) < 1
    assert bench.cover(-0.010, 0.0, resolution) == pytest.approx(1.0)
    assert bench.cover(-0.010, -0.000001, resolution) < 1


def test_cover_of_an_end_on_the_wrong_side_is_negative():
    resolution = 2 * SPAN / 2 ** bench.COVER_STEPS
    assert bench.cover(0.010, 0.040, resolution) < 0
    assert bench.cover(-0.010, -0.040, resolution) < 0


def test_cover_floors_a_tiny_offset_at_the_resolution():
    resolution = 2 * SPAN / 2 ** bench.COVER_STEPS
    assert bench.cover(1e-9, -0.030, resolution) == pytest.approx(0.030 / resolution, rel=1e-6)


@pytest.mark.parametrize("values, step, code", [
    ({0: 0.0, 1: -0.1e-3, 2: -0.4e-3, 3: -0.6e-3}, 0.3e-3, 1),
    ({0: -0.6e-3, 1: -0.4e-3, 2: -0.1e-3, 3: 0.0}, 0.3e-3, 1),
    ({0: 0.0, 1: -0.2e-3, 2: -0.3e-3, 3: -0.6e-3}, 0.3e-3, 2),
    ({0: 0.0, 1: -0.3e-3, 2: -0.4e-3, 3: -0.6e-3}, 0.3e-3, 0),
])
def test_worst_step_in_both_orders(values, step, code):
    found, at = bench.worst_step(values)
    assert found == pytest.approx(step)
    assert at == code


def test_worst_step_skips_codes_that_are_not_neighbours():
    found, at = bench.worst_step({0: 0.0, 1: -0.1e-3, 7: -0.5e-3, 8: -0.7e-3})
    assert (found, at) == (pytest.approx(0.2e-3), 7)


def test_worst_step_needs_a_pair():
    with pytest.raises(bench.BenchError):
        bench.worst_step({0: 0.0, 2: 0.1e-3})


def test_fine_codes_hold_both_ends_of_every_carry():
    codes = set(bench.FINE_CODES)
    for bit in range(bench.FINE_BITS):
        assert {(1 << bit) - 1, 1 << bit} <= codes
    assert {(1 << bench.FINE_BITS) - 2, (1 << bench.FINE_BITS) - 1} <= codes


def test_bench_without_its_environment_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trng.py")], capture_output=True,
                            text=True, env={"PATH": os.environ["PATH"]})
    assert result.returncode == 1
    assert "trng bench" in result.stderr
