import importlib.util
import math
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, need

spec = importlib.util.spec_from_file_location("trng_reset", ROOT / "benches" / "trng_reset.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

GAINS = [1.6 ** point for point in range(bench.GRID)]


def latch(balance, start=0.0, swing=1.2):
    """A model latch whose TA - TB grows as gain times (injected difference + balance) and saturates."""
    def run(difference):
        grid = [max(-swing, min(swing, gain * (difference + balance))) for gain in GAINS]
        return bench.Run(difference, start, grid)
    return run


def simulated(model):
    calls = []

    def simulate_pair(differences):
        calls.append(differences)
        return [model(difference) for difference in differences]
    return simulate_pair, calls


# The search
@pytest.mark.parametrize("balance", [-2.7e-3, 0.0, 0.4e-3, 15e-3, -25e-3])
def test_search_finds_the_balance_of_a_linear_latch(balance):
    simulate_pair, calls = simulated(latch(balance))
    assert bench.balance(simulate_pair) == pytest.approx(balance, abs=1e-9)
    assert len(calls) <= 4


def test_search_ends_on_a_pair_final_apart_that_decides_both_ways():
    simulate_pair, calls = simulated(latch(1e-3))
    bench.balance(simulate_pair)
    low, high = calls[-1]
    assert high - low == pytest.approx(2 * bench.FINAL)
    assert low < -1e-3 < high


def test_search_follows_a_held_decision_from_its_start_difference():
    """A latch held at +78 mV through the reset saturates at every grid time of the first pair."""
    def held(difference):
        grid = [max(-1.08, min(1.08, gain * 4 * (difference + 78e-3))) for gain in GAINS]
        return bench.Run(difference, 78e-3, grid)
    simulate_pair, calls = simulated(held)
    assert bench.balance(simulate_pair) == pytest.approx(78e-3, abs=1e-9)
    assert calls[1][0] < -70e-3


def test_search_that_never_brackets_fails():
    def stuck(difference):
        return bench.Run(difference, 0.0, [1.0] * bench.GRID)
    simulate_pair, calls = simulated(stuck)
    with pytest.raises(bench.BenchError, match="no turning point"):
        bench.balance(simulate_pair)
    assert len(calls) == bench.ROUNDS


def test_pair_at_final_width_is_done_and_just_wider_is_not():
    model = latch(0.0)
    centre = 0.0
    done = bench.next_pair(centre, bench.FINAL, model(-bench.FINAL), model(bench.FINAL))
    assert done[0]
    wider = bench.FINAL * 1.01
    assert not bench.next_pair(centre, wider, model(-wider), model(wider))[0]


def test_turning_point_takes_the_latest_linear_time():
    low = bench.Run(-1e-3, 0.0, [0.01] * (bench.GRID - 2) + [0.1, 0.5])
    high = bench.Run(1e-3, 0.0, [0.03] * (bench.GRID - 2) + [0.15, 0.9])
    # At the last time low is past the linear range; the time before gives gain 25 and -5 mV.
    assert bench.turning_point(low, high) == pytest.approx(-1e-3 - 0.1 / 25)


def test_turning_point_of_runs_never_linear_is_none():
    low = bench.Run(-1e-3, 0.0, [0.5] * bench.GRID)
    high = bench.Run(1e-3, 0.0, [0.9] * bench.GRID)
    assert bench.turning_point(low, high) is None


def test_turning_point_at_the_linear_limit():
    below = bench.LINEAR * (1 - 1e-6)
    low = bench.Run(-1e-3, 0.0, [-below] * bench.GRID)
    high = bench.Run(1e-3, 0.0, [below] * bench.GRID)
    assert bench.turning_point(low, high) == pytest.approx(0.0, abs=1e-12)
    at = bench.Run(1e-3, 0.0, [bench.LINEAR] * bench.GRID)
    assert bench.turning_point(low, at) is None


# Figures
def test_memory_is_after_a_one_less_after_a_zero_and_its_size_is_judged():
    ceff, temp = 28e-15, -40
    noise = math.sqrt(2 * 1.380649e-23 * 233.15 / ceff)
    lines = bench.figures(ceff, temp, {"one": 70e-3, "zero": -75e-3})
    assert "memory_mv = 145.0000" in lines
    assert f"memory_over_noise = {145e-3 / noise:.4f}" in lines
    swapped = bench.figures(ceff, temp, {"one": -75e-3, "zero": 70e-3})
    assert "memory_mv = -145.0000" in swapped
    assert swapped[-1] == lines[-1]


def test_noise_is_kt_over_c_by_hand():
    """28 fF at -40 C: sqrt(2 x 1.380649e-23 x 233.15 / 28e-15) = 0.4795 mV."""
    assert bench.kt_over_c(-40, 28e-15) == pytest.approx(0.4795e-3, rel=1e-3)


# Logs that must fail
def log_of(runs, drop=None, garble=None):
    lines = []
    for index, run in enumerate(runs):
        if index == drop:
            continue
        lines.append(f"run {index} start {run.start:g}")
        for point, value in enumerate(run.grid):
            text = "nan" if (index, point) == garble else f"{value:g}"
            lines.append(f"run {index} point {point} {text}")
    return "\n".join(lines) + "\n"


def test_log_is_read_back():
    runs = [latch(1e-3)(-2e-3), latch(1e-3)(2e-3)]
    found = bench.read_runs(log_of(runs), "one", [-2e-3, 2e-3])
    assert [run.grid[-1] for run in found] == pytest.approx([run.grid[-1] for run in runs], rel=1e-5)


@pytest.mark.parametrize("drop, garble", [(1, None), (None, (0, 7))])
def test_missing_or_garbled_run_fails(drop, garble):
    runs = [latch(1e-3)(-2e-3), latch(1e-3)(2e-3)]
    with pytest.raises(bench.BenchError):
        bench.read_runs(log_of(runs, drop, garble), "one", [-2e-3, 2e-3])


def test_log_with_an_extra_run_fails():
    runs = [latch(1e-3)(difference) for difference in (-2e-3, 2e-3, 4e-3)]
    with pytest.raises(bench.BenchError):
        bench.read_runs(log_of(runs), "one", [-2e-3, 2e-3])


# Decks
@pytest.mark.parametrize("history, ta, tb", [("one", "1.08", "0"), ("zero", "0", "1.08")])
def test_deck_starts_from_the_held_decision_and_holds_clk_low_for_the_reset(history, ta, tb):
    text = bench.runs_deck("header.spice", "cells.spice", 1.08, "ss", 28e-15, history, [-1e-3, 1e-3])
    assert f".ic v(xdut.ta)={ta} v(xdut.tb)={tb}" in text
    clock = re.search(r"^VCLK clk 0 pwl\((.+)\)$", text, re.M).group(1).split()
    times = [float(value.rstrip("p")) * 1e-12 for value in clock[0::2]]
    fall = (times[1] + times[2]) / 2
    rise = (times[3] + times[4]) / 2
    assert rise - fall == pytest.approx(12.5e-9)
    assert text.count("\ntran ") == 2


def test_trim_code_is_the_blocks_first_trial():
    """Coarse 32 and fine 23: TRIM[5], TRIM[6], TRIM[7], TRIM[8] and TRIM[10] high."""
    levels = bench.trim_levels(1.2)
    assert [pin for pin, level in enumerate(levels) if level] == [5, 6, 7, 8, 10]


def test_bench_without_its_environment_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trng_reset.py")], capture_output=True,
                            text=True, env=env)
    assert result.returncode == 1


# The extracted cell at the cold, low-supply slow points
def test_reset_clears_the_previous_decision_at_cold_slow_points():
    """signoff runs the bench on the extracted cell at ss, 1.08 V, -40 C and -30 C; the row holds the
    difference between the two histories to 0.14 of the noise sigma."""
    need("signoff")
    result = subprocess.run(["signoff", "sim", "signoff/trngreset.toml", "trngreset", "--corner",
                             "ss_1p08V_m40C,ss_1p08V_m30C", "--samples", "0", "-j", "2",
                             "--out", "build/signoff/trngreset_cold"], cwd=ROOT, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert re.search(r"^row trng_reset, met: ", output, re.M), output


@pytest.mark.parametrize("reset_ns, outside", [("0.99", True), ("1", False), ("100", False), ("100.01", True),
                                               ("x", False)])
def test_reset_parameter_limits(tmp_path, reset_ns, outside):
    """A reset outside 1 to 100 ns is refused before any run; one inside goes on and fails here only
    at its missing netlist. An unreadable value fails too."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25",
               SIGNOFF_PROCESS="tt", SIGNOFF_RESET_NS=reset_ns)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trng_reset.py")], capture_output=True,
                            text=True, env=env, timeout=300)
    assert result.returncode == 1
    assert ("outside 1 to 100 ns" in result.stderr) == outside, result.stderr


def test_deck_takes_a_shorter_reset():
    text = bench.runs_deck("header.spice", "cells.spice", 1.2, "tt", 28e-15, "one", [-1e-3, 1e-3], 5e-9)
    clock = re.search(r"^VCLK clk 0 pwl\((.+)\)$", text, re.M).group(1).split()
    times = [float(value.rstrip("p")) * 1e-12 for value in clock[0::2]]
    assert (times[3] + times[4]) / 2 - (times[1] + times[2]) / 2 == pytest.approx(5e-9)
