import pytest
from liberty.parser import parse_liberty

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



def test_reference_leaks_with_the_enable_high_and_low():
    states = [state for (state,) in characterise.leakage_states(characterise.REFGEN)]
    assert states == [{"RE_N": 1}, {"RE_N": 0}]


def test_a_cell_without_listed_states_leaks_at_rest_only():
    states = [state for (state,) in characterise.leakage_states(characterise.PUFCELL)]
    assert states == [{"RWL_N": 1}]


def test_reference_energies_take_the_enabled_current_while_re_n_is_low():
    result = characterise.CellResult(characterise.REFGEN, characterise.corners()[0], 1.0)
    result.standing = [({"RE_N": 1}, -1e-12), ({"RE_N": 0}, -4.5e-5)]
    assert characterise.standing_current(result, {"RE_N": 0}) == -4.5e-5
    assert characterise.standing_current(result, {"RE_N": 1}) == -1e-12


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


# The random-bit latch's plan
TRNG_PORTS = CASES / "liberty" / "trng_ports.spice"


def trng_bench(corner_index=0):
    corner = characterise.corners()[corner_index]
    return characterise.Bench(characterise.TRNG, corner, TRNG_PORTS, characterise.conventions(corner))


def test_a_bus_bit_becomes_a_net_without_brackets():
    assert characterise.Bench.node("TRIM[12]") == "trim_12_"
    assert characterise.Bench.node("BL") == "bl"


def test_a_plan_pin_missing_from_the_netlist_fails():
    corner = characterise.corners()[0]
    with pytest.raises(CharacteriseError, match=r"no port TRIM\[12\]"):
        characterise.Bench(characterise.TRNG, corner, CASES / "liberty" / "trng_without_trim12.spice",
                           characterise.conventions(corner))


def test_random_output_leaks_in_both_clock_states_with_either_bit():
    states = [state for (state,) in characterise.leakage_states(characterise.TRNG)]
    assert sorted(characterise.when(state) for state in states) == ["!CLK&!Q", "!CLK&Q", "CLK&!Q", "CLK&Q"]


def test_random_output_has_no_constraints_and_the_sense_latch_keeps_its_own():
    assert characterise.constrained_arcs(characterise.TRNG) == ()
    assert characterise.constrained_arcs(characterise.PUFSA) == characterise.PUFSA.arcs


def test_trng_pins_share_one_capacitance_run_and_other_cells_take_one_a_pin():
    assert characterise.capacitance_runs(characterise.TRNG) == [("CLK", *characterise.TRIM)]
    assert characterise.capacitance_runs(characterise.PUFSA) == [("BL",), ("BLB",), ("CLK",)]


def test_trng_arcs_force_each_output_edge():
    rise, fall = characterise.TRNG.arcs
    assert (rise.output_value, set(rise.state.values())) == (1, {0})
    assert (fall.output_value, set(fall.state.values())) == (0, {1})


@pytest.mark.parametrize("load, step", [(0.001, 2), (0.0062, 2), (0.0063, 3), (0.0234, 9),
                                        (0.0487, 19), (0.0488, 20), (0.3, 20)])
def test_largest_step_grows_with_the_load_between_its_bounds(load, step):
    assert characterise.largest_step(load) == step


def test_settle_time_adds_the_decision():
    corner = characterise.corners()[0]
    plain = characterise.settle_time(corner, 0.1)
    assert characterise.settle_time(corner, 0.1, 0.6) == pytest.approx(plain + 0.6)


def test_a_pin_at_rest_high_falls_first_and_each_pin_follows_the_last():
    bench = trng_bench()
    deck, figures, windows = bench.capacitance(("CLK", "TRIM[0]", "TRIM[1]"), 0.0966)
    clock, first, second = windows
    assert clock["fall"][0] < clock["rise"][0]
    assert first["rise"][0] < first["fall"][0]
    assert clock["rise"][1] <= first["rise"][0] and first["fall"][1] <= second["rise"][0]
    assert "Vtrim_0_ trim_0_ 0 pwl(0 0.0 " in deck and "Vclk clk 0 pwl(0 1.2 " in deck
    assert set(figures) == {f"{name}{index}" for index in range(3)
                            for name in ("rise", "fall", "supply_rise", "supply_fall")}


def test_a_settling_pin_charge_spans_its_whole_window():
    bench = trng_bench()
    deck, _, windows = bench.capacitance(("TRIM[0]",), 0.0966)
    start, end = windows[0]["rise"]
    assert f"meas tran rise0 integ i(vtrim_0_) from={start:.6g}n to={end:.6g}n" in deck


def test_standing_current_is_that_of_the_matching_leakage_state():
    result = characterise.CellResult(characterise.TRNG, characterise.corners()[0], 1.0)
    result.standing = [({"CLK": 0, "Q": 1}, -2e-5), ({"CLK": 1, "Q": 1}, -4e-8)]
    assert characterise.standing_current(result, {"CLK": 1, "Q": 1, "TRIM[0]": 0}) == -4e-8
    assert characterise.standing_current(result, {"CLK": 0, "Q": 1, "TRIM[0]": 1}) == -2e-5
    with pytest.raises(CharacteriseError, match="no leakage state"):
        characterise.standing_current(result, {"CLK": 1, "Q": 0})


# Liberty of a random output
def trng_result():
    """A result with made-up figures: delays of 1 ns for a rising Q and 2 ns for a falling Q."""
    corner = characterise.corners()[0]
    rules = characterise.conventions(corner)
    result = characterise.CellResult(characterise.TRNG, corner, 36.0)
    for pin in characterise.TRNG.inputs:
        result.capacitance[pin] = (0.001, 0.002)
        result.passive[pin] = (0.01, 0.02)
    result.leakage = [("!CLK&!Q", 3e7), ("!CLK&Q", 3e7), ("CLK&!Q", 5e4), ("CLK&Q", 5e4)]
    for arc in characterise.TRNG.arcs:
        table = characterise.ArcTable(arc, list(rules.slews[:2]), list(rules.loads[:2]))
        value = 1.0 if arc.output_value else 2.0
        table.points = {(slew, load): (value, 0.1, 0.05) for slew in table.slews for load in table.loads}
        result.arcs.append(table)
    return result, rules


def trng_cell(result, rules):
    text = liberty.library("random", result.corner, rules, [result])
    return parse_liberty(text).get_groups("cell")[0]


@pytest.mark.parametrize("order", [1, -1], ids=["rise first", "fall first"])
def test_random_output_has_one_arc_with_each_edge_from_its_own_arc(order):
    result, rules = trng_result()
    result.arcs = result.arcs[::order]
    cell = trng_cell(result, rules)
    output = cell.get_groups("pin", "Q")[0]
    assert str(output["state_function"]).strip('"') == "IQ"
    (timing,) = output.get_groups("timing")
    assert "when" not in timing and str(timing["timing_type"]) == "rising_edge"
    assert "1" in str(timing.get_groups("cell_rise")[0]["values"][0])
    assert "2" in str(timing.get_groups("cell_fall")[0]["values"][0])
    assert "X" in str(cell.get_groups("statetable")[0]["table"])


def test_random_output_with_one_edge_fails():
    result, rules = trng_result()
    result.arcs = result.arcs[:1]
    with pytest.raises(CharacteriseError, match="one arc of each edge"):
        liberty.library("random", result.corner, rules, [result])


def test_trim_is_one_bus_of_thirteen_bits_each_with_its_capacitance():
    result, rules = trng_result()
    result.capacitance["TRIM[7]"] = (0.007, 0.009)
    cell = trng_cell(result, rules)
    (bus,) = cell.get_groups("bus")
    assert bus.args[0] == "TRIM" and str(bus["direction"]) == "input"
    (kind,) = cell.get_groups("type")
    assert (int(kind["bit_from"]), int(kind["bit_to"]), int(kind["bit_width"])) == (12, 0, 13)
    bits = {str(pin.args[0]): pin for pin in bus.get_groups("pin")}
    assert list(bits) == list(characterise.TRIM)
    assert float(bits["TRIM[7]"]["capacitance"]) == pytest.approx(0.008)
    assert not any(pin.get_groups("timing") for pin in bits.values())


def test_a_bus_with_a_gap_fails():
    result, rules = trng_result()
    with pytest.raises(CharacteriseError, match="not one run"):
        liberty.bus_lines(result, "TRIM", ["TRIM[0]", "TRIM[2]"])


def test_specify_of_a_random_output_takes_both_edges_at_the_second_point():
    text = liberty.specify(liberty.read(CASES / "liberty" / "random_point.lib"), "gsb_trng_1")
    assert "(CLK => Q) = (1.22, 2.22);" in text


def test_specify_of_a_random_output_without_its_falling_edge_fails():
    with pytest.raises(CharacteriseError, match="lacks a rising or a falling edge"):
        liberty.specify(liberty.read(CASES / "liberty" / "random_one_edge.lib"), "gsb_trng_1")


# Identical parallel devices
def joined_lines(name):
    text = characterise.joined((CASES / "liberty" / name).read_text(), "gsb_trng_1")
    return [line for line in text.splitlines() if line.strip()]


def test_identical_parallel_devices_join_with_their_multipliers_summed():
    lines = joined_lines("parallel_legs.spice")
    legs = [line for line in lines if line.startswith("X") and " ha TRIM[0] ga " in line]
    assert legs == ["X0 ha TRIM[0] ga VSS sg13_lv_nmos ad=1.1p w=0.15u l=5u m=4",
                    "X2 ha TRIM[0] ga VSS sg13_lv_nmos ad=1.2p w=0.15u l=5u m=1"]


def test_devices_with_other_nets_or_in_another_cell_and_other_elements_stay():
    lines = joined_lines("parallel_legs.spice")
    assert "X4 ga TRIM[0] ha VSS sg13_lv_nmos ad=1.1p w=0.15u l=5u m=1" in lines
    assert lines.count("X0 a b VSS VSS sg13_lv_nmos w=0.15u l=5u") == 1
    assert "X1 a b VSS VSS sg13_lv_nmos w=0.15u l=5u" in lines
    assert lines.count("C0 ha VSS 1f") == 1 and lines.count("C1 ha VSS 1f") == 1


def test_garbled_multiplier_fails():
    with pytest.raises(CharacteriseError, match="unreadable m"):
        joined_lines("garbled_m.spice")
