"""The committed Liberty files, read with a Liberty parser, and the figures that signoff does
not simulate again, each against a second simulation by another analysis."""
import math
import re

import pytest
from liberty.parser import parse_liberty

from conftest import ROOT
from gusset_bits import characterise, lef
from gusset_bits.characterise import PUFCELL, REFGEN, Bench

CORNERS = characterise.corners()
EXTRACTED = ROOT / "build" / "extracted"
# A second analysis must land this close to the Liberty figure: a factor of 2 or an exchanged
# pin falls far outside it.
AGREE = 0.10


def library(corner):
    return parse_liberty((ROOT / "lib" / f"gusset_{corner.name}.lib").read_text())


def cell(corner, name):
    groups = [group for group in library(corner).get_groups("cell") if group.args[0] == name]
    assert groups, f"{name} is not in the {corner.name} Liberty"
    return groups[0]


def pin(group, name):
    return next(item for item in group.get_groups("pin") if item.args[0] == name)


def unquoted(value):
    return str(value).strip('"')


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_units_and_thresholds_are_the_kits(corner):
    ours = library(corner)
    rules = characterise.conventions(corner)
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "input_threshold_pct_rise", "output_threshold_pct_fall"):
        assert unquoted(ours[key]) == unquoted(rules.header[key]), key
    assert [str(value) for value in ours["capacitive_load_unit"]] == \
        [str(value) for value in rules.header["capacitive_load_unit"]]
    assert float(ours.get_groups("operating_conditions")[0]["voltage"]) == corner.vdd


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_sense_latch_arcs_carry_both_input_states(corner):
    rules = characterise.conventions(corner)
    timings = pin(cell(corner, "gsb_pufsa_1"), "Q").get_groups("timing")
    conditions = {unquoted(timing["when"]): timing for timing in timings}
    assert set(conditions) == {"BL&!BLB", "!BL&BLB"}
    assert conditions["BL&!BLB"].get_groups("cell_rise") and not conditions["BL&!BLB"].get_groups("cell_fall")
    assert conditions["!BL&BLB"].get_groups("cell_fall") and not conditions["!BL&BLB"].get_groups("cell_rise")
    for timing in timings:
        for group in timing.get_groups("cell_rise") + timing.get_groups("cell_fall"):
            slews = characterise.numbers(group["index_1"])
            loads = characterise.numbers(group["index_2"])
            assert set(rules.slews) <= set(slews) and set(rules.loads) <= set(loads)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_sense_latch_constraints_are_three_by_three(corner):
    for name in ("BL", "BLB"):
        kinds = {unquoted(timing["timing_type"]): timing
                 for timing in pin(cell(corner, "gsb_pufsa_1"), name).get_groups("timing")}
        assert set(kinds) == {"setup_rising", "hold_rising"}
        for timing in kinds.values():
            for sense in ("rise_constraint", "fall_constraint"):
                rows = timing.get_groups(sense)[0]["values"]
                assert len(rows) == 3 and all(len(unquoted(row).split(",")) == 3 for row in rows)


def test_delays_grow_with_load_and_slow_corner_is_slowest():
    delays = {}
    for corner in CORNERS:
        for timing in pin(cell(corner, "gsb_pufsa_1"), "Q").get_groups("timing"):
            for group in timing.get_groups("cell_rise"):
                rows = [[float(value) for value in unquoted(row).split(",")] for row in group["values"]]
                assert all(row == sorted(row) for row in rows)
                delays[corner.name] = rows[1][1]
    assert delays["slow_1p08V_125C"] > delays["typ_1p20V_25C"] > delays["fast_1p32V_m40C"]


# Second simulations
def small_signal_capacitance(bench, pin_name, folder):
    """Capacitance of a pin at half the supply from an AC analysis, in pF."""
    plan = bench.plan
    lines = bench.head(f"{plan.name} {pin_name} AC capacitance")
    for other in bench.signal_ports():
        if other not in (pin_name, plan.output):
            lines.append(bench.hold(other, plan.rest.get(other, 0)))
    lines.append(f"VP {bench.node(pin_name)} 0 DC {bench.vdd / 2} AC 1")
    lines += bench.initial(plan.rest.get("Q", 1), card=".nodeset")
    frequency = 1e6
    lines += bench.control([f"ac lin 1 {frequency} {frequency}",
                            f"let capacitance = abs(imag(i(vp))) / (2 * {math.pi} * {frequency})",
                            'echo "result capacitance = $&capacitance"'])
    values = characterise.run("\n".join(lines) + "\n", ("capacitance",), folder)
    return values["capacitance"] * 1e12


def operating_point_power(bench, folder):
    """Power drawn from VDD at an operating point, in pW."""
    plan = bench.plan
    lines = bench.head(f"{plan.name} operating point")
    for other in bench.signal_ports():
        if other != plan.output:
            lines.append(bench.hold(other, plan.rest.get(other, 0)))
    lines += bench.initial(plan.rest.get("Q", 1), card=".nodeset")
    lines += bench.control(["op", "let power = -i(vvdd) * " + str(bench.vdd),
                            'echo "result power = $&power"'])
    values = characterise.run("\n".join(lines) + "\n", ("power",), folder)
    return values["power"] * 1e12


def bench_for(plan, corner):
    netlist = EXTRACTED / f"{plan.name}.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing; make lib writes it")
    return Bench(plan, corner, netlist, characterise.conventions(corner))


@pytest.mark.parametrize("name", ["RWL_N", "LBL"])
def test_bit_capacitance_against_an_ac_analysis(name, tmp_path):
    corner = CORNERS[0]
    liberty_value = float(pin(cell(corner, "gsb_pufcell_1"), name)["capacitance"])
    ac_value = small_signal_capacitance(bench_for(PUFCELL, corner), name, tmp_path / name)
    assert ac_value == pytest.approx(liberty_value, rel=AGREE)


def test_bit_pins_are_not_exchanged(tmp_path):
    """RWL_N (gates) and LBL (drains, driver off) differ by more than the agreement allows,
    so the comparison above would catch the two exchanged."""
    corner = CORNERS[0]
    bench = bench_for(PUFCELL, corner)
    word_line = small_signal_capacitance(bench, "RWL_N", tmp_path / "rwl")
    bit_line = small_signal_capacitance(bench, "LBL", tmp_path / "lbl")
    assert abs(word_line - bit_line) > AGREE * max(word_line, bit_line)


@pytest.mark.parametrize("plan", [PUFCELL, REFGEN], ids=lambda plan: plan.name)
def test_static_power_against_an_operating_point(plan, tmp_path):
    corner = CORNERS[0]
    liberty_value = float(cell(corner, plan.name)["cell_leakage_power"])
    assert operating_point_power(bench_for(plan, corner), tmp_path) == pytest.approx(liberty_value, rel=AGREE)


@pytest.mark.parametrize("name", ["gsb_pufcell_1", "gsb_pufsa_1", "gsb_refgen_1", "gsb_tap2h"])
def test_liberty_and_verilog_pins_are_the_cdl_ports(name):
    """Each signal port of the CDL is a Liberty pin and a Verilog port, in the same direction."""
    text = (ROOT / "cells" / name / f"{name}.cdl").read_text()
    wanted = {net: direction.lower() for net, direction in lef.ports(text, name)
              if net not in ("VDD", "VSS")}
    for corner in CORNERS:
        pins = {item.args[0]: unquoted(item["direction"]) for item in cell(corner, name).get_groups("pin")}
        assert pins == wanted, corner.name
    verilog = (ROOT / "cells" / name / f"{name}.v").read_text()
    declared = {net: direction for direction, net in re.findall(r"^\s*(input|output|inout)\s+(\w+)\s*;",
                                                               verilog, re.M)}
    assert {net: direction for net, direction in declared.items()
            if net not in ("VDD", "VSS")} == wanted
