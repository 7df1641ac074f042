"""The committed Liberty files, read with a Liberty parser, and the figures that signoff does
not simulate again, each against a second simulation by another analysis."""
import math
import re

import pytest
from liberty.parser import parse_liberty

from conftest import ROOT
from gusset_bits import characterise, lef
from gusset_bits.characterise import PUFCELL, REFGEN, TRIM, TRNG, Bench

CORNERS = characterise.corners()
EXTRACTED = ROOT / "build" / "extracted"
# A second analysis must land this close to the Liberty figure: a factor of 2 or an exchanged
# pin falls far outside it.
AGREE = 0.10
# The random-bit latch's two output edges differ by more than a tenth in delay, so its delays must
# agree more closely for an exchange of the edges to fail.
DELAY_AGREE = 0.03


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


def signal_pins(group):
    """{name: (direction, pin group)} of a cell's pins and its buses' bits, without internal pins."""
    found = {str(item.args[0]): (unquoted(item["direction"]), item) for item in group.get_groups("pin")}
    for bus in group.get_groups("bus"):
        found |= {str(item.args[0]): (unquoted(bus["direction"]), item) for item in bus.get_groups("pin")}
    return {name: value for name, value in found.items() if value[0] != "internal"}


def table_entry(group, slew, load):
    """The entry of a table at one slew and load of its own index."""
    slews, loads = characterise.numbers(group["index_1"]), characterise.numbers(group["index_2"])
    rows = [[float(value) for value in unquoted(row).split(",")] for row in group["values"]]
    return rows[slews.index(slew)][loads.index(load)]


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


def operating_point_power(bench, folder, levels=None):
    """Power drawn from VDD at an operating point, in pW, with the pins at the given levels or
    else at rest."""
    plan = bench.plan
    lines = bench.head(f"{plan.name} operating point")
    for other in bench.signal_ports():
        if other != plan.output:
            lines.append(bench.hold(other, (levels or {}).get(other, plan.rest.get(other, 0))))
    lines += bench.initial(plan.rest.get("Q", 1), card=".nodeset")
    lines += bench.control(["op", "let power = -i(vvdd) * " + str(bench.vdd),
                            'echo "result power = $&power"'])
    values = characterise.run("\n".join(lines) + "\n", ("power",), folder)
    return values["power"] * 1e12


def mean_small_signal_capacitance(bench, pin_name, folder, steps=12):
    """Charge over swing of a pin in pF, as the mean of its capacitance from AC analyses at
    steps + 1 levels across the supply (the trapezoidal rule), with the other pins at rest."""
    plan = bench.plan
    lines = bench.head(f"{plan.name} {pin_name} capacitance across the swing")
    for other in bench.signal_ports():
        if other not in (pin_name, plan.output):
            lines.append(bench.hold(other, plan.rest.get(other, 0)))
    lines.append(f"VP {bench.node(pin_name)} 0 DC 0 AC 1")
    lines += bench.initial(plan.rest.get("Q", 1), card=".nodeset",
                           clock_high=bool(plan.clock and plan.rest.get(plan.clock)))
    frequency = 1e6
    body = []
    for step in range(steps + 1):
        body += [f"alter VP dc = {bench.vdd * step / steps:.6g}", f"ac lin 1 {frequency} {frequency}",
                 f"let capacitance = abs(imag(i(vp))) / (2 * {math.pi} * {frequency})",
                 f'echo "result c{step} = $&capacitance"', "destroy all"]
    lines += bench.control(body)
    names = tuple(f"c{step}" for step in range(steps + 1))
    figures = characterise.run("\n".join(lines) + "\n", names, folder)
    values = [figures[name] for name in names]
    return (sum(values) - (values[0] + values[-1]) / 2) / steps * 1e12


def delay_after_a_clock_cycle(bench, arc, slew, load, folder, reset=5.0):
    """CLK to Q delay in ns of one decision of the random-bit latch after a real reset: the pair
    starts decided against the arc's output with TRIM already at the arc's state, and CLK falls
    and stays low for reset ns before it rises. Also returns Q just before the edge."""
    plan = bench.plan
    vdd, ramp, quick = bench.vdd, bench.ramp(slew), 0.05
    rise_at = 0.2 + quick + reset
    stop = rise_at + ramp + characterise.settle_time(bench.corner, load, plan.decision)
    lines = bench.head(f"{plan.name} CLK to Q after a clock cycle")
    lines.append(f"{bench.source(plan.clock)} {bench.node(plan.clock)} 0 pwl(0 {vdd} 0.2n {vdd} "
                 f"{0.2 + quick:.6g}n 0 {rise_at:.6g}n 0 {rise_at + ramp:.6g}n {vdd})")
    lines += [bench.hold(name, value) for name, value in arc.state.items()]
    lines.append(f"CLOAD {bench.node(plan.output)} 0 {load}p")
    # Only the pair starts from initial conditions; the output latch takes its state from it.
    lines.append(f".ic v(xdut.ta)={bench.level(1 - arc.output_value)} "
                 f"v(xdut.tb)={bench.level(arc.output_value)}")
    half, sense = vdd / 2, "rise" if arc.output_value else "fall"
    output, clock = bench.node(plan.output), bench.node(plan.clock)
    lines += bench.control([f"tran 2p {stop:.6g}n 0 {characterise.largest_step(load)}p",
                            f"meas tran before find v({output}) at={rise_at:.6g}n",
                            f"meas tran delay trig v({clock}) val={half} rise=1 "
                            f"targ v({output}) val={half} {sense}=1",
                            *[f'echo "result {name} = $&{name}"' for name in ("before", "delay")]])
    values = characterise.run("\n".join(lines) + "\n", ("before", "delay"), folder)
    return values["before"], values["delay"] * 1e9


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


# A listed miss (signoff/pending, tests:bit_pins_exchanged): since RWL_N has its Metal2 pin, the two
# capacitances lie 7% apart at typ, inside the 10% agreement.
@pytest.mark.xfail(strict=True, reason="RWL_N and LBL lie within the agreement of each other")
def test_bit_pins_are_not_exchanged(tmp_path):
    """RWL_N (gates) and LBL (drains, driver off) differ by more than the agreement allows,
    so the comparison above would catch the two exchanged."""
    corner = CORNERS[0]
    bench = bench_for(PUFCELL, corner)
    word_line = small_signal_capacitance(bench, "RWL_N", tmp_path / "rwl")
    bit_line = small_signal_capacitance(bench, "LBL", tmp_path / "lbl")
    assert abs(word_line - bit_line) > AGREE * max(word_line, bit_line)


def test_static_power_against_an_operating_point(tmp_path):
    corner = CORNERS[0]
    liberty_value = float(cell(corner, PUFCELL.name)["cell_leakage_power"])
    assert operating_point_power(bench_for(PUFCELL, corner), tmp_path) == pytest.approx(liberty_value, rel=AGREE)


@pytest.mark.parametrize("enable", [1, 0], ids=["RE_N high", "RE_N low"])
def test_reference_power_in_each_state_against_an_operating_point(enable, tmp_path):
    """The reference draws leakage only with RE_N high and its replica's and load's current with
    RE_N low; each state's Liberty value must agree with an operating point in that state."""
    corner = CORNERS[0]
    when = "RE_N" if enable else "!RE_N"
    values = [float(group["value"]) for group in cell(corner, REFGEN.name).get_groups("leakage_power")
              if unquoted(group["when"]) == when]
    assert len(values) == 1, when
    power = operating_point_power(bench_for(REFGEN, corner), tmp_path, {"RE_N": enable})
    assert power == pytest.approx(values[0], rel=AGREE)


@pytest.mark.parametrize("name", ["gsb_pufcell_1", "gsb_pufsa_1", "gsb_refgen_1", "gsb_tap2h", "gsb_trng_1"])
def test_liberty_and_verilog_pins_are_the_cdl_ports(name):
    """Each signal port of the CDL is a Liberty pin and a Verilog port, in the same direction; a
    bus counts bit by bit."""
    text = (ROOT / "cells" / name / f"{name}.cdl").read_text()
    wanted = {net: direction.lower() for net, direction in lef.ports(text, name)
              if net not in ("VDD", "VSS")}
    for corner in CORNERS:
        pins = {item: direction for item, (direction, _) in signal_pins(cell(corner, name)).items()}
        assert pins == wanted, corner.name
    verilog = (ROOT / "cells" / name / f"{name}.v").read_text()
    declared = {}
    for direction, high, low, net in re.findall(
            r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;", verilog, re.M):
        bits = [f"{net}[{bit}]" for bit in range(int(low), int(high) + 1)] if high else [net]
        declared |= dict.fromkeys(bits, direction)
    assert {net: direction for net, direction in declared.items()
            if net not in ("VDD", "VSS")} == wanted


# The random-bit latch: its output is random, so signoff's logic and arcs checks do not simulate
# it. Its Liberty's form is checked here, and its delay, a TRIM capacitance and the leakage of the
# equalized pair against second simulations.
@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_trng_output_is_random_with_both_edges_on_one_arc(corner):
    group = cell(corner, "gsb_trng_1")
    assert "R : - : X" in unquoted(group.get_groups("statetable")[0]["table"])
    (timing,) = pin(group, "Q").get_groups("timing")
    assert "when" not in timing and unquoted(timing["timing_type"]) == "rising_edge"
    assert timing.get_groups("cell_rise") and timing.get_groups("cell_fall")
    assert not any(item.get_groups("timing") for name, (_, item) in signal_pins(group).items() if name != "Q")


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_trng_trim_capacitance_grows_with_each_bit_weight(corner):
    pins = signal_pins(cell(corner, "gsb_trng_1"))
    values = [float(pins[name][1]["capacitance"]) for name in TRIM]
    for part in (values[:6], values[6:]):
        assert all(low < high for low, high in zip(part, part[1:]))


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_trng_leaks_most_while_its_clock_is_low(corner):
    states = {unquoted(group["when"]): float(group["value"])
              for group in cell(corner, "gsb_trng_1").get_groups("leakage_power")}
    assert set(states) == {"!CLK&!Q", "!CLK&Q", "CLK&!Q", "CLK&Q"}
    assert min(states["!CLK&!Q"], states["!CLK&Q"]) > 10 * max(states["CLK&!Q"], states["CLK&Q"])


def trng_delays(corner, rules):
    (timing,) = pin(cell(corner, "gsb_trng_1"), "Q").get_groups("timing")
    return {sense: table_entry(timing.get_groups(f"cell_{sense}")[0], rules.slews[1], rules.loads[1])
            for sense in ("rise", "fall")}


def test_trng_delay_against_a_clock_cycle(tmp_path):
    """The tables' arcs start with CLK low from initial conditions of the output latch; this deck
    starts from a decided pair and clocks it through a reset of 5 ns first."""
    corner = CORNERS[0]
    rules = characterise.conventions(corner)
    bench = bench_for(TRNG, corner)
    stated = trng_delays(corner, rules)
    for arc in TRNG.arcs:
        sense = "rise" if arc.output_value else "fall"
        before, delay = delay_after_a_clock_cycle(bench, arc, rules.slews[1], rules.loads[1],
                                                  tmp_path / sense)
        assert before == pytest.approx(bench.level(1 - arc.output_value), abs=0.1 * bench.vdd)
        assert delay == pytest.approx(stated[sense], rel=DELAY_AGREE), sense


def test_trng_edges_are_not_exchanged():
    """A rising and a falling Q differ by more than the agreement allows, so the comparison
    above would catch the two exchanged."""
    corner = CORNERS[0]
    delays = trng_delays(corner, characterise.conventions(corner))
    assert abs(delays["rise"] - delays["fall"]) > DELAY_AGREE * max(delays.values())


def test_trng_trim_capacitance_against_an_ac_mean(tmp_path):
    """TRIM[12], the largest bit, against the mean of its AC capacitance across the swing; the
    next bit has half its legs, so exchanged bits fail too."""
    corner = CORNERS[0]
    pins = signal_pins(cell(corner, "gsb_trng_1"))
    mean = mean_small_signal_capacitance(bench_for(TRNG, corner), "TRIM[12]", tmp_path)
    assert mean == pytest.approx(float(pins["TRIM[12]"][1]["capacitance"]), rel=AGREE)
    assert abs(mean - float(pins["TRIM[11]"][1]["capacitance"])) > AGREE * mean


def test_trng_leakage_while_clock_low_against_an_operating_point(tmp_path):
    """The equalized pair's current, the state that the design review's finding T-2 is about; with
    CLK high the latch is bistable, and an operating point cannot hold its state."""
    corner = CORNERS[0]
    states = {unquoted(group["when"]): float(group["value"])
              for group in cell(corner, "gsb_trng_1").get_groups("leakage_power")}
    power = operating_point_power(bench_for(TRNG, corner), tmp_path, {"CLK": 0})
    assert power == pytest.approx(states["!CLK&Q"], rel=AGREE)
