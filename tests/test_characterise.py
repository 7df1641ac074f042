import pytest

from conftest import CASES
from gusset_bits import characterise, liberty
from gusset_bits.characterise import CharacteriseError


# Interpolation error
def test_between_points_allows_five_percent():
    assert not characterise.far_from(1.0, 1.05)
    assert not characterise.far_from(1.0, 0.95)


def test_between_points_flags_just_past_five_percent():
    assert characterise.far_from(1.0, 1.0501)
    assert characterise.far_from(1.0, 0.9499)


def test_between_points_allows_two_picoseconds_on_small_values():
    assert not characterise.far_from(0.020, 0.0219)
    assert characterise.far_from(0.020, 0.02201)


def test_interpolation_between_neighbours():
    assert characterise.interpolate(0.1, 0.3, 1.0, 2.0, 0.2) == pytest.approx(1.5)
    assert characterise.interpolate(0.1, 0.3, 2.0, 1.0, 0.2) == pytest.approx(1.5)


def test_midpoints_skip_those_already_simulated():
    assert characterise.midpoints([0.0, 1.0, 3.0], set()) == [0.5, 2.0]
    assert characterise.midpoints([0.0, 1.0, 3.0], {0.5}) == [2.0]


# Runs and their output
def test_figures_are_read():
    log = "result delay0 = 2.5E-10\nother line\nresult slew0 = 1e-11\n"
    assert characterise.parse_figures(log) == {"delay0": 2.5e-10, "slew0": 1e-11}


@pytest.mark.parametrize("line", ["result delay0 = ", "result delay0 = abc", "result delay0 2e-10"])
def test_garbled_figure_fails(line):
    with pytest.raises(CharacteriseError):
        characterise.parse_figures(line + "\n")


def test_error_line_fails():
    with pytest.raises(CharacteriseError, match="reported"):
        characterise.parse_figures("Error: measure  slew0  trig(TARG) : out of interval\n")


def test_a_search_tolerates_only_its_own_failed_measure():
    log = characterise.SEARCH_FAILURES[0] + "\nresult offset = 1e-11\n"
    assert characterise.parse_figures(log, tolerated=characterise.SEARCH_FAILURES) == {"offset": 1e-11}
    with pytest.raises(CharacteriseError):
        characterise.parse_figures("Error: unknown subckt\n", tolerated=characterise.SEARCH_FAILURES)


def test_missing_figure_fails(tmp_path):
    deck = "* prints one figure of two\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"result one = 1\"\n.endc\n.end\n"
    with pytest.raises(CharacteriseError, match="printed no two"):
        characterise.run(deck, ("one", "two"), tmp_path / "run")


def test_failing_ngspice_fails(tmp_path):
    deck = "* an element with no nodes\nR1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(CharacteriseError):
        characterise.run(deck, ("one",), tmp_path / "run")


# Searches and levels
@pytest.mark.parametrize("nominal, low", [(1, 1), (0, 0), (0, 1)])
def test_unbracketed_search_fails(nominal, low):
    figures = {"nominal_good": nominal, "low_good": low, "offset": 1e-11}
    with pytest.raises(CharacteriseError, match="bracket"):
        characterise.constraint_value(figures, "setup")


def test_bracketed_search_gives_ns():
    figures = {"nominal_good": 1, "low_good": 0, "offset": -7.5e-11}
    assert characterise.constraint_value(figures, "setup") == pytest.approx(-0.075)


def test_output_level_just_inside_and_past_a_tenth():
    characterise.check_level(1.2 - 0.119, 1, 1.2, "arc")
    characterise.check_level(0.119, 0, 1.2, "arc")
    with pytest.raises(CharacteriseError):
        characterise.check_level(1.2 - 0.121, 1, 1.2, "arc")
    with pytest.raises(CharacteriseError):
        characterise.check_level(0.121, 0, 1.2, "arc")


def test_leakage_states_leave_out_history():
    states = [state for (state,) in characterise.leakage_states(characterise.PUFSA)]
    assert len(states) == 6
    for state in states:
        if state["CLK"]:
            assert state["Q"] == state["BL"] and state["Q"] != state["BLB"]


# Corners and the kit's conventions
def test_corners_come_from_the_specification():
    names = [corner.name for corner in characterise.corners()]
    assert names == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CharacteriseError):
        characterise.corners(tmp_path / "none.toml")


def test_corner_without_supply_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(CharacteriseError, match="without"):
        characterise.corners(path)


def test_kit_conventions():
    rules = characterise.conventions(characterise.corners()[0])
    assert rules.slews[0] == pytest.approx(0.0186) and len(rules.slews) == 7
    assert rules.loads[-1] == pytest.approx(0.3)
    assert (rules.lower, rules.upper, rules.middle) == (0.2, 0.8, 0.5)
    assert len(rules.constraint_slews) == 3


def test_kit_without_its_liberty_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.conventions(characterise.corners()[0])


def test_kit_liberty_without_its_templates_fails(tmp_path, monkeypatch):
    folder = tmp_path.joinpath("ihp-sg13g2", *characterise.KIT_LIBERTY)
    folder.mkdir(parents=True)
    (folder / "sg13g2_stdcell_typ_1p20V_25C.lib").write_text(
        "library (nokit) {\n  time_unit : \"1ns\";\n  cell (x) {\n  }\n}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharacteriseError):
        characterise.conventions(characterise.corners()[0])


# Specify lines from Liberty
def test_specify_takes_the_second_slew_and_load():
    text = liberty.specify(liberty.read(CASES / "liberty" / "specify_point.lib"), "gsb_pufsa_1")
    assert "(posedge CLK => (Q : BL)) = (1.22, 1.22);" in text
    assert "(posedge CLK => (Q : BL)) = (2.22, 2.22);" in text
    assert "if (BL==1'b1 && BLB==1'b0)" in text and "if (BL==1'b0 && BLB==1'b1)" in text


def test_specify_pairs_setup_and_hold_of_each_edge():
    text = liberty.specify(liberty.read(CASES / "liberty" / "specify_point.lib"), "gsb_pufsa_1")
    assert "$setuphold(posedge CLK, posedge BL, 0.11, 0.41);" in text
    assert "$setuphold(posedge CLK, negedge BL, -0.11, 0.71);" in text


def test_setup_without_hold_fails():
    library = liberty.read(CASES / "liberty" / "setup_without_hold.lib")
    with pytest.raises(CharacteriseError, match="without the other"):
        liberty.specify(library, "gsb_pufsa_1")


def test_garbled_liberty_fails():
    with pytest.raises(CharacteriseError, match="not readable"):
        liberty.read(CASES / "liberty" / "garbled.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        liberty.read(tmp_path / "none.lib")


def test_specify_of_unknown_cell_fails():
    with pytest.raises(CharacteriseError, match="no cell"):
        liberty.specify(liberty.read(CASES / "liberty" / "specify_point.lib"), "gsb_nokit_1")
