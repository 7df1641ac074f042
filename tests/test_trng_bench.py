import importlib.util
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, copy_project, need

spec = importlib.util.spec_from_file_location("trng_bench", ROOT / "benches" / "trng.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LOGS = CASES / "trng_bench"
SAMPLE = bench.cover_stages()
CORNER = bench.cover_stages() + bench.step_stages()


def read(name):
    return (LOGS / name).read_text()


# Figures of a recorded sample and a recorded corner run; each log's opening line was added when the
# bench began to inject at the equalizer's opening
def test_balance_is_the_negative_of_the_turning_point():
    """A turning point at a positive difference means the latch itself leans toward TB high."""
    centre, end = bench.cover_balances(bench.read_stages(read("good.log"), SAMPLE))
    assert centre == pytest.approx(-15.361274386e-3)
    assert end == pytest.approx(20.77151049e-3)
    assert bench.figures(read("good.log"), SAMPLE, 25) == ["offset_mv = -15.3613", "cover = 2.3522",
                                                           "opens_ps = 40.54"]


def test_corner_run_gives_the_worst_fine_step_over_the_noise():
    lines = bench.figures(read("corner.log"), CORNER, 25)
    assert lines[-3:] == ["step_mv = 0.1022", "step_fine = 0", "step_over_noise = 0.1823"]
    assert "node_ff = 26.183" in lines


def test_end_on_the_wrong_side_gives_a_negative_cover():
    assert bench.figures(read("end_wrong_side.log"), SAMPLE, 25)[1] == "cover = -0.1783"


# Logs that must fail
@pytest.mark.parametrize("name", ["no_capacitance.log", "two_capacitances.log",
                                  "capacitance_out_of_range.log"])
def test_capacitance_must_be_one_sensible_line(name):
    with pytest.raises(bench.BenchError):
        bench.read_capacitance(read(name))


@pytest.mark.parametrize("log", ["", "opens 4.0E-11\nopens 5.0E-11\n", "opens x\n", "opens nan\n"])
def test_opening_must_be_one_readable_line(log):
    with pytest.raises(bench.BenchError):
        bench.read_opening(log)


@pytest.mark.parametrize("value, good", [("1.0E-11", False), ("1.01E-11", True), ("2.0E-10", False),
                                         ("1.99E-10", True)])
def test_opening_limits(value, good):
    if good:
        assert bench.read_opening(f"opens {value}\n") == float(value)
    else:
        with pytest.raises(bench.BenchError):
            bench.read_opening(f"opens {value}\n")


@pytest.mark.parametrize("value, good", [("1.0E-12", False), ("9.99E-13", True), ("1.0E-15", False),
                                         ("1.01E-15", True)])
def test_capacitance_limits(value, good):
    if good:
        assert bench.read_capacitance(f"capacitance {value}\n") == float(value)
    else:
        with pytest.raises(bench.BenchError):
            bench.read_capacitance(f"capacitance {value}\n")


@pytest.mark.parametrize("name, message", [
    ("missing_end.log", "5 stage lines for 6 stages"),
    ("garbled_balance.log", "unreadable number"),
    ("out_of_order.log", "in its place"),
    ("no_linear_time.log", "no two grid times"),
    ("not_linear_at_end.log", "no longer linear"),
    ("end_at_search_limit.log", "lies outside"),
    ("end_not_bracketed.log", "decide the same way"),
])
def test_missing_garbled_or_unbracketed_stages_fail(name, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_stages(read(name), SAMPLE)


def test_end_that_does_not_cancel_the_centre_fails():
    with pytest.raises(bench.BenchError, match="does not cancel"):
        bench.cover_balances(bench.read_stages(read("end_wrong_code.log"), SAMPLE))


def test_turning_point_at_the_pair_limit_holds_and_just_past_fails():
    log = read("good.log")
    at = log.replace("turn = 1.5146498293e-02", "turn = 5.0000000000e-02")
    assert bench.read_stages(at, SAMPLE)["centre far"].turn == 0.05
    past = log.replace("turn = 1.5146498293e-02", "turn = 5.0000000001e-02")
    with pytest.raises(bench.BenchError, match="lies outside"):
        bench.read_stages(past, SAMPLE)


def test_fine_code_no_longer_linear_at_the_end_fails():
    log = read("corner.log").replace("stage 13 code 191 grid 14", "stage 13 code 191 grid 13")
    with pytest.raises(bench.BenchError, match="fine 2: TA - TB is no longer linear"):
        bench.read_stages(log, CORNER)


def test_fine_code_run_at_another_code_fails():
    log = read("corner.log").replace("stage 13 code 191 ", "stage 13 code 190 ")
    with pytest.raises(bench.BenchError, match="ran code"):
        bench.read_stages(log, CORNER)


# Cover and the worst step
def test_cover_at_and_just_under_one():
    resolution = bench.RESOLUTION
    assert bench.cover(0.010, 0.0, resolution) == pytest.approx(1.0)
    assert bench.cover(0.010, 0.000001, resolution) < 1
    assert bench.cover(-0.010, 0.0, resolution) == pytest.approx(1.0)
    assert bench.cover(-0.010, -0.000001, resolution) < 1


def test_cover_of_an_end_on_the_wrong_side_is_negative():
    assert bench.cover(0.010, 0.040, bench.RESOLUTION) < 0
    assert bench.cover(-0.010, -0.040, bench.RESOLUTION) < 0


def test_cover_floors_a_tiny_offset_at_the_resolution():
    assert bench.cover(1e-9, -0.030, bench.RESOLUTION) == pytest.approx(0.030 / bench.RESOLUTION, rel=1e-6)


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


# The stage table
def test_fine_codes_hold_both_ends_of_every_carry():
    codes = set(bench.FINE_CODES)
    for bit in range(bench.FINE_BITS):
        assert {(1 << bit) - 1, 1 << bit} <= codes
    assert {(1 << bench.FINE_BITS) - 2, (1 << bench.FINE_BITS) - 1} <= codes


def test_every_fine_code_is_measured_once_at_the_step_coarse_code():
    steps = [stage for stage in CORNER if stage.step is not None]
    assert [stage.step for stage in steps] == bench.FINE_CODES
    assert {stage.coarse for stage in steps} == {bench.STEP_COARSE}


def test_stages_refer_only_to_earlier_stages():
    index = {stage.name: number for number, stage in enumerate(CORNER)}
    assert len(index) == len(CORNER)
    for number, stage in enumerate(CORNER):
        if stage.rule in (1, 2, 3, 7):
            assert index[stage.source] < number, stage.name
        if stage.within is not None:
            assert stage.within == stage.source and CORNER[index[stage.within]].runs == 1, stage.name


@pytest.mark.parametrize("process", sorted(bench.WINDOW))
def test_deck_fills_every_field(process):
    text = bench.deck("/run/header.spice", "/run/cells.spice", 1.2, process, CORNER)
    assert "{" not in text and "}" not in text
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in text
    assert text.count("compose stage") == 8


def test_bench_without_its_environment_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trng.py")], capture_output=True,
                            text=True, env={"PATH": os.environ["PATH"]})
    assert result.returncode == 1
    assert "trng bench" in result.stderr


# The second simulation of the figures: the decision itself either side of each turning point
@pytest.fixture(scope="module")
def typ_run(tmp_path_factory):
    """signoff runs the bench on the CDL at typ in a copy of the project; its log and folders."""
    need("signoff")
    project = copy_project(tmp_path_factory.mktemp("trng") / "project")
    result = subprocess.run(["signoff", "sim", "signoff/gusset.toml", "trng", "--schematic",
                             "--corner", "typ_1p20V_25C", "--samples", "0"], cwd=project,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    [log] = project.glob("build/signoff/*/spec/trng/typ_1p20V_25C/trng.out")
    [spice] = project.glob("build/signoff/*/spice/.spiceinit")
    return log, spice, bench.read_stages(log.read_text(), CORNER)


def decide_either_side(typ_run, monkeypatch, checks):
    """Runs a pair either side of each named turning point; each must decide both ways."""
    log, spice, turns = typ_run
    stages = [bench.Stage(f"check {name}", coarse, fine, 0, 0, turns[name].turn, margin, 2, False, None, None)
              for name, coarse, fine, margin in checks]
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(spice.parent))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    folder = log.parent
    text = bench.deck(folder / "header.spice", folder / "cells.spice", 1.2, "tt", stages)
    rows = bench.STAGE_LINE.findall(bench.run(text, folder, f"check_{checks[0][0].replace(' ', '_')}"))
    assert len(rows) == len(checks)
    for (name, *_), row in zip(checks, rows):
        low, high = float(row[5]), float(row[6])
        assert low < 0 < high, f"{name}: {row}"


def test_turning_points_are_where_the_decision_turns(typ_run, monkeypatch):
    """Runs 20 uV either side of the centre's balance, a fifth of the cover searches' resolution, and
    1 uV either side of fine codes 0 and 1 at coarse code 63, which hold the worst step at this
    corner, must decide opposite ways at the window's end."""
    decide_either_side(typ_run, monkeypatch, [("centre", *bench.CENTRE, 20e-6),
                                              ("fine 0", bench.STEP_COARSE, 0, 1e-6),
                                              ("fine 1", bench.STEP_COARSE, 1, 1e-6)])


@pytest.mark.xfail(strict=True, reason="a listed miss (signoff/pending, tests:trng_end_turn): the end's "
                   "balance lies about 48 uV from where runs turn")
def test_end_turning_point_is_where_the_decision_turns(typ_run, monkeypatch):
    """Runs 20 uV either side of the balance of the end that cancels the centre's must decide
    opposite ways at the window's end."""
    _, _, turns = typ_run
    end = bench.LOW_END if turns["centre"].turn < 0 else bench.HIGH_END
    assert turns["end"].code == bench.code_number(*end)
    decide_either_side(typ_run, monkeypatch, [("end", *end, 20e-6)])
