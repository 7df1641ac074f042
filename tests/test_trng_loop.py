import re

import numpy
import pytest

from conftest import CASES, run_cli
from gusset_bits import cli, trng_loop
from gusset_bits.trng_loop import Corner, LoopError

CASE = CASES / "trng_loop"
STEPS = CASE / "steps.csv"
NOISE = CASE / "noise.csv"
LOOP_STEPS = CASE / "loop_steps.csv"
LOOP_NOISE = CASE / "loop_noise.csv"


def loop_corners():
    return {corner.name: corner for corner in trng_loop.read(LOOP_STEPS, LOOP_NOISE)}


def command(steps, noise, *extra):
    return cli.main(["trng-loop", "--steps", str(steps), "--noise", str(noise), "--windows", "64",
                     *(extra or ("--offsets", "0"))])


# Checks at their limits

def test_step_of_half_the_noise_passes_and_one_grid_point_more_fails():
    at_limit = Corner.from_millivolts("tt", (0.0, 1.0), (0.0, 0.5, 1.0), 1.0)
    over = Corner.from_millivolts("tt", (0.0, 1.0), (0.0, 0.501, 1.0), 1.0)
    assert trng_loop.step_over_noise(at_limit) == (0.5, 0)
    assert trng_loop.within("step_over_noise", 0.5)
    figure, code = trng_loop.step_over_noise(over)
    assert code == 0
    assert not trng_loop.within("step_over_noise", figure)


def test_overlap_of_one_and_a_half_steps_passes_and_one_grid_point_less_fails():
    at_limit = Corner.from_millivolts("tt", (0.0, 1.0), (0.0, 0.5, 1.0, 1.5), 1.0)
    under = Corner.from_millivolts("tt", (0.0, 1.0), (0.0, 0.5, 1.0, 1.499), 1.0)
    assert trng_loop.overlap(at_limit) == (1.5, 0)
    assert trng_loop.within("overlap", 1.5)
    assert not trng_loop.within("overlap", trng_loop.overlap(under)[0])


def test_cover_of_exactly_one_passes_and_one_grid_point_less_fails():
    # The centre code (3, 8) balances at 0 mV, and the trim reaches -8 mV and +9.75 mV from it.
    tt = loop_corners()["tt"]
    assert trng_loop.centre(tt) == (3, 8)
    for offset in (8.0, -9.75):
        figure, centre = trng_loop.cover(tt, offset)
        assert (figure, centre) == (1.0, (3, 8))
        assert trng_loop.within("cover", figure)
    for offset in (8.001, -9.751):
        assert not trng_loop.within("cover", trng_loop.cover(tt, offset)[0])


def test_worst_step_finds_the_code_in_both_orders():
    # Steps of 0.1, 0.3, 0.2 and 0.2 mV, then the same table falling
    values = [0.0, 0.1, 0.4, 0.6, 0.8]
    step, code = trng_loop.worst_step(values)
    assert (step, code) == (pytest.approx(0.3), 1)
    step, code = trng_loop.worst_step(values[::-1])
    assert (step, code) == (pytest.approx(0.3), 2)


def test_worst_step_of_one_code_fails():
    with pytest.raises(LoopError):
        trng_loop.worst_step([1.0])


# Tables

def test_tables_are_read_in_microvolts():
    tt, ss = trng_loop.read(STEPS, NOISE)
    assert tt == Corner("tt", (-12000, -4000, 4000, 12000), (0, 4000, 8000, 12000), 10000)
    assert ss.name == "ss" and ss.fine[-1] == -13500 and ss.sigma == 12000
    assert trng_loop.read_offsets(CASE / "offsets.csv") == [0.0, -1.5, 2.25]


GARBLED = [
    ("steps_missing_column.csv", "noise.csv", 2),
    ("steps_extra_column.csv", "noise.csv", 2),
    ("steps_short_row.csv", "noise.csv", 8),
    ("steps_balance_not_number.csv", "noise.csv", 9),
    ("steps_balance_off_grid.csv", "noise.csv", 9),
    ("steps_code_not_number.csv", "noise.csv", 9),
    ("steps_missing_code.csv", "noise.csv", 7),
    ("steps_repeated_code.csv", "noise.csv", 5),
    ("steps_code_out_of_range.csv", "noise.csv", 10),
    ("steps_negative_code.csv", "noise.csv", 7),
    ("steps_unknown_kind.csv", "noise.csv", 9),
    ("steps_no_corner_name.csv", "noise.csv", 3),
    ("steps_empty.csv", "noise.csv", 2),
    ("steps_no_header.csv", "noise.csv", 1),
    ("steps_blank_line.csv", "noise.csv", 12),
    ("steps_fine_not_monotonic.csv", "noise.csv", 10),
    ("steps_coarse_not_monotonic.csv", "noise.csv", 12),
    ("steps_flat_step.csv", "noise.csv", 9),
    ("steps_no_fine.csv", "noise.csv", 11),
    ("steps_unequal_bits.csv", "noise.csv", 15),
    ("steps.csv", "noise_missing_column.csv", 2),
    ("steps.csv", "noise_not_number.csv", 3),
    ("steps.csv", "noise_zero_sigma.csv", 3),
    ("steps.csv", "noise_negative_sigma.csv", 4),
    ("steps.csv", "noise_repeated_corner.csv", 4),
    ("steps.csv", "noise_empty.csv", 2),
    ("steps.csv", "noise_extra_corner.csv", 5),
]


@pytest.mark.parametrize("steps, noise, line", GARBLED, ids=[case[0] + "+" + case[1] for case in GARBLED])
def test_garbled_table_fails_at_its_line(steps, noise, line, capsys):
    faulty = steps if steps != "steps.csv" else noise
    with pytest.raises(LoopError, match=rf"^{re.escape(str(CASE / faulty))}:{line}: "):
        trng_loop.read(CASE / steps, CASE / noise)
    assert command(CASE / steps, CASE / noise) == 2
    assert f"{CASE / faulty}:{line}: " in capsys.readouterr().err


def test_corner_missing_from_the_noise_table_fails_at_the_step_line(capsys):
    # ss begins on line 11 of the step table.
    with pytest.raises(LoopError, match=rf"^{re.escape(str(STEPS))}:11: corner ss has no row in "):
        trng_loop.read(STEPS, CASE / "noise_missing_corner.csv")
    assert command(STEPS, CASE / "noise_missing_corner.csv") == 2


@pytest.mark.parametrize("steps, noise", [("nosuch.csv", "noise.csv"), ("steps.csv", "nosuch.csv")])
def test_missing_file_fails(steps, noise, capsys):
    with pytest.raises(LoopError, match=rf"^{re.escape(str(CASE / 'nosuch.csv'))}: cannot read"):
        trng_loop.read(CASE / steps, CASE / noise)
    assert command(CASE / steps, CASE / noise) == 2


def test_garbled_offsets_fail(capsys):
    path = CASE / "offsets_not_number.csv"
    with pytest.raises(LoopError, match=rf"^{re.escape(str(path))}:4: "):
        trng_loop.read_offsets(path)
    assert command(STEPS, NOISE, "--offset-file", str(path)) == 2
    assert command(STEPS, NOISE, "--offsets", "0.0005") == 2


@pytest.mark.parametrize("extra", [("--windows", "0", "--offsets", "0"), ("--offset-sigma", "-1"),
                                   ("--offset-sigma", "1", "--seed", "-1")])
def test_bad_command_line_fails(extra, capsys):
    with pytest.raises(SystemExit) as stop:
        command(LOOP_STEPS, LOOP_NOISE, *extra)
    assert stop.value.code == 2


def test_command_exit_status_of_a_garbled_table():
    code, _, error = run_cli("trng-loop", "--steps", str(CASE / "steps_flat_step.csv"),
                             "--noise", str(NOISE), "--windows", "64", "--offset-sigma", "1")
    assert code == 2
    assert f"{CASE / 'steps_flat_step.csv'}:9: " in error


# Loop

def test_start_code_lies_half_the_spare_fine_range_from_its_end():
    # (F - S) / 2 = (3.75 - 2) / 2 = 0.875 mV lies midway between fine codes 3 and 4.
    corners = loop_corners()
    assert trng_loop.start_code(corners["tt"]) == 3
    assert trng_loop.start_code(corners["ss"]) == 3


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_zero_offset_balances_within_a_few_windows(name):
    # The search keeps coarse code 3 and leaves 1.25 mV, which four fine steps of 0.25 mV take to
    # one step from zero. Both tables have the same magnitudes, the ss tables falling.
    corner = loop_corners()[name]
    sample = trng_loop.run_sample(corner, 256, 0.0, numpy.random.default_rng(1))
    assert sample.startup == 3 + 4
    assert not sample.failed
    assert abs(sample.bias) < 0.01


@pytest.mark.parametrize("offset", [9.0, -12.0])
def test_offset_beyond_the_trim_is_reported_as_saturated(offset):
    corner = loop_corners()["tt"]
    assert not trng_loop.within("cover", trng_loop.cover(corner, offset)[0])
    sample = trng_loop.run_sample(corner, 256, offset, numpy.random.default_rng(1))
    assert sample.startup is None and sample.bias is None
    assert sample.stopped > 0 and sample.failed


def test_hand_calculation_of_the_ones_at_one_sigma():
    # Coarse code 4 and fine code 4 balance at +1.0 mV against a sigma of 1.0 mV; Phi(1) = 0.8413.
    corner = loop_corners()["tt"]
    assert trng_loop.probability(1000, 1000) == pytest.approx(0.841345, abs=1e-6)
    generator = numpy.random.default_rng(1)
    for level, expected in ((trng_loop.balance(corner, 4, 4), 0.8413),
                            (trng_loop.balance(corner, 4, 0) - 1000, 0.1587)):
        total = sum(trng_loop.ones(level, corner.sigma, 1000, generator) for _ in range(2000))
        assert total / 2_000_000 == pytest.approx(expected, abs=0.002)


def loop_rows(text):
    """(corner, window, saturated or unbalanced) of each row of the loop's table."""
    rows = [line.split() for line in text.splitlines()]
    return [(row[0], row[1], row[6]) for row in rows if len(row) == 9 and row[0] in ("tt", "ss")]


def test_command_reports_every_corner_and_window(capsys):
    assert command(LOOP_STEPS, LOOP_NOISE, "--windows", "64", "256", "--offsets", "0", "-1.5") == 0
    assert loop_rows(capsys.readouterr().out) == [
        ("tt", "64", "0"), ("tt", "256", "0"), ("ss", "64", "0"), ("ss", "256", "0")]


def test_command_fails_when_a_sample_saturates(capsys):
    assert command(LOOP_STEPS, LOOP_NOISE, "--offsets", "0", "12") == 1
    assert loop_rows(capsys.readouterr().out) == [("tt", "64", "1"), ("ss", "64", "1")]


def test_drawn_offsets_repeat_with_the_seed():
    offsets = trng_loop.draw_offsets(3.0, 20, 1)
    assert offsets == trng_loop.draw_offsets(3.0, 20, 1)
    assert all(trng_loop.microvolts(offset) == round(offset * 1000) for offset in offsets)
