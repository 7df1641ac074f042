"""Liberty characterisation by own ngspice runs on the netlists that signoff extract writes.

Each job is one ngspice run in its own folder, with one thread, and a pool of workers runs the
jobs of all corners. A clocked arc takes one run a slew (the loads in a loop), a setup or hold
time one run a grid point (a bisection inside the run), a capacitance or leakage state one run
(a plan with long runs measures all its pins' capacitances in one).
Tables start on the kit's index grids and gain a midpoint wherever a simulation there lies more
than 5% from the linear interpolation between its neighbours.
"""
import concurrent.futures
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from .draw import KIT, kit_file

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gusset.limits.toml"
MODELS = ("libs.tech", "ngspice", "models")
KIT_LIBERTY = ("libs.ref", "sg13g2_stdcell", "lib")
# A run that takes longer than this has hung.
RUN_TIMEOUT = 600
# Relative and absolute error allowed between a table's interpolation and a simulation.
BETWEEN_POINTS = 0.05
BETWEEN_POINTS_NS = 0.002
REFINE_ROUNDS = 2
BISECTION_STEPS = 9
# Setup and hold: the delay may grow by this share before the constraint counts as violated.
PUSHOUT = 0.10
FIGURE = re.compile(r"^result (\S+) = (\S+)$")


class CharacteriseError(Exception):
    """A characterisation that cannot finish; the message is one line."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """The specification's corners, in its order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: cannot read the corners ({error})") from None
    try:
        return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
                for c in data["corner"]]
    except (KeyError, TypeError, ValueError):
        raise CharacteriseError(f"{path}: a corner without name, process, vdd or temp") from None


@dataclass(frozen=True)
class Conventions:
    """Units, thresholds and index grids of the kit's own Liberty file for a corner."""
    header: dict
    slews: tuple          # ns, delay and power tables
    loads: tuple          # pF
    constraint_slews: tuple
    lower: float          # slew thresholds, shares of the swing
    upper: float
    middle: float         # delay threshold


def conventions(corner):
    path = kit_file(*KIT_LIBERTY, f"sg13g2_stdcell_{corner.name}.lib")
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read the kit's Liberty ({error.strerror})") from None
    start = text.find("library (")
    end = text.find("\n  cell (")
    if start < 0 or end < 0:
        raise CharacteriseError(f"{path}: no library header")
    library = parse_liberty(text[start:end] + "\n}\n")
    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    try:
        delay = templates["TIMING_DELAY_7x7ds1"]
        constraint = templates["CONSTRAINT_4x4"]
        header = {key: library[key] for key in HEADER_KEYS}
    except KeyError as error:
        raise CharacteriseError(f"{path}: no {error.args[0]} in the kit's header") from None
    constraint_index = numbers(constraint["index_1"])
    thresholds = [float(library[key]) for key in (
        "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall")]
    if len(set(thresholds[0:2])) + len(set(thresholds[2:4])) + len(set(thresholds[4:])) != 3:
        raise CharacteriseError(f"{path}: rise and fall thresholds differ")
    return Conventions(
        header=header,
        slews=numbers(delay["index_1"]),
        loads=numbers(delay["index_2"]),
        # The plan's budget allows a 3 x 3 grid: the kit's first, second and last points.
        constraint_slews=(constraint_index[0], constraint_index[1], constraint_index[-1]),
        lower=thresholds[0] / 100, upper=thresholds[2] / 100, middle=thresholds[4] / 100)


HEADER_KEYS = (
    "delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "time_unit", "voltage_unit", "input_threshold_pct_fall",
    "input_threshold_pct_rise", "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise")


def numbers(index):
    values = index[0] if isinstance(index, list) else index
    return tuple(float(word) for word in str(values).strip('"').split(","))


# ---------------------------------------------------------------------------------------------
# Cells


@dataclass(frozen=True)
class ClockedArc:
    """CLK rising to an output, with the data pins held at a legal state."""
    state: dict           # data pin -> 0 or 1
    output_value: int     # the output's value after the edge

    @property
    def when(self):
        return "&".join(pin if value else "!" + pin for pin, value in self.state.items())


@dataclass(frozen=True)
class CellPlan:
    """What is measured for one cell; pins not named here are supplies."""
    name: str
    inputs: tuple = ()
    output: str = ""
    clock: str = ""
    arcs: tuple = ()                 # ClockedArc
    rest: dict = field(default_factory=dict)        # pin -> level while another is measured
    three_state: dict = field(default_factory=dict)  # pin -> levels that turn its driver off
    open_pins: tuple = ()                            # pins left open in every run
    states: tuple = ()         # input states of an unclocked cell's leakage runs, if not only rest
    memory: dict = field(default_factory=dict)       # inner net -> level while the cell holds 1
    evaluated: dict = field(default_factory=dict)    # the same, in addition while CLK is high
    next_state: str = ""
    random: bool = False       # the output is a random bit, which the arcs' states only force
    decision: float = 0.0      # ns that the cell takes to decide after the clock edge
    # ns that inner nets keep moving after an input edge. A pin's charge is then taken over its
    # whole window, and energies subtract the leakage runs' current, not the current at a
    # window's end, which is still the settling's.
    settling: float = 0.0
    # Its runs are long: identical parallel devices are joined, the capacitance runs share one
    # transient, and time steps grow to largest_step and QUIET_STEP.
    long_runs: bool = False

    @property
    def measured_pins(self):
        return self.inputs + tuple(self.three_state)

    def stored(self, value, clock_high=False):
        """Initial conditions of the inner nets that hold value."""
        nets = dict(self.memory, **(self.evaluated if clock_high else {}))
        return {net: level if value else 1 - level for net, level in nets.items()}


PUFSA = CellPlan(
    name="gsb_pufsa_1", inputs=("BL", "BLB", "CLK"), output="Q", clock="CLK",
    arcs=(ClockedArc({"BL": 1, "BLB": 0}, 1), ClockedArc({"BL": 0, "BLB": 1}, 0)),
    rest={"BL": 1, "BLB": 0, "CLK": 0, "Q": 1}, open_pins=("LOAD",), memory={"qi": 1, "qn": 0},
    evaluated={"op": 1, "on": 0},
    next_state="BL&!BLB")
PUFCELL = CellPlan(
    name="gsb_pufcell_1", inputs=("RWL_N",), rest={"RWL_N": 1, "LBL": 0, "Q": 1},
    three_state={"LBL": {"RWL_N": 1}}, memory={"q": 1, "qb": 0})
# RE_N high holds VREF at VSS and the cell draws leakage only; RE_N low draws the replica's and
# the load's current, and VREF settles for some nanoseconds after RE_N falls.
REFGEN = CellPlan(
    name="gsb_refgen_1", inputs=("RE_N",), output="VREF", rest={"RE_N": 1},
    states=({"RE_N": 1}, {"RE_N": 0}), settling=6.0)
TAP = CellPlan(name="gsb_tap2h")
# TRIM all 0 leaves the latch's balance toward TA high, so every decision gives Q = 1, and TRIM
# all 1 gives Q = 0 (the random-bit study's trim tables). The rest state is the parked one.
TRIM = tuple(f"TRIM[{bit}]" for bit in range(13))
TRNG = CellPlan(
    name="gsb_trng_1", inputs=("CLK", *TRIM), output="Q", clock="CLK",
    arcs=(ClockedArc(dict.fromkeys(TRIM, 0), 1), ClockedArc(dict.fromkeys(TRIM, 1), 0)),
    rest={"CLK": 1, **dict.fromkeys(TRIM, 0), "Q": 1}, memory={"qi": 1, "qn": 0},
    evaluated={"ta": 1, "tb": 0}, random=True, decision=0.8, settling=3.0, long_runs=True)
PLANS = {plan.name: plan for plan in (PUFCELL, PUFSA, REFGEN, TAP, TRNG)}


# Devices that the kit's models scale by m exactly
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def joined(text, cell):
    """The netlist with the cell's identical devices in parallel joined into one each, whose m
    is the sum of theirs; every other line as it was. A device joins another only when its
    nets, model and every parameter but m are the same, so the circuit does not change."""
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out, groups = [], {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        fields = [word for word in words[1:] if "=" not in word]
        if not (inside and words[0][:1].upper() in "XM" and fields and fields[-1].lower() in KIT_DEVICES):
            out.append(line)
            continue
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        try:
            count = float(settings.pop("m", "1"))
        except ValueError:
            raise CharacteriseError(f"{cell}: unreadable m in {line.strip()!r}") from None
        key = (*fields, *sorted(settings.items()))
        if key in groups:
            groups[key][1] += count
        else:
            groups[key] = [len(out), count, words[0], fields, settings]
            out.append(None)
    for place, count, name, fields, settings in groups.values():
        words = [name, *fields, *(f"{key}={value}" for key, value in settings.items()), f"m={count:g}"]
        out[place] = " ".join(words)
    return "\n".join(out) + "\n"


def ports(netlist, cell):
    """The extracted subcircuit's ports, in order."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharacteriseError(f"{netlist}: cannot read the extracted netlist ({error.strerror})") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError(f"{netlist}: no subcircuit {cell}")


# ---------------------------------------------------------------------------------------------
# Decks


class Bench:
    """Writes the decks of one cell at one corner. Inner nets start from initial conditions,
    so no run spends time on a first clock cycle."""

    def __init__(self, plan, corner, netlist, rules):
        self.plan = plan
        self.corner = corner
        self.netlist = Path(netlist).resolve()
        self.rules = rules
        self.ports = ports(netlist, plan.name)
        self.vdd = corner.vdd
        named = (*plan.inputs, plan.output, *plan.three_state, *plan.open_pins)
        missing = [pin for pin in named if pin and pin not in self.ports]
        if missing:
            raise CharacteriseError(f"{netlist}: {plan.name} has no port {', '.join(missing)}")

    def level(self, value):
        return self.vdd if value else 0.0

    def ramp(self, slew):
        """Full-swing time of a straight ramp whose slew between the thresholds is slew ns."""
        return slew / (self.rules.upper - self.rules.lower)

    def head(self, title):
        models = kit_file(*MODELS)
        return [f"* {title}",
                f'.lib "{models}/cornerMOSlv.lib" mos_{self.corner.process}',
                f".temp {self.corner.temp}",
                f'.include "{self.netlist}"',
                f"VVDD vdd 0 {self.vdd}",
                "VVSS vss 0 0",
                f"XDUT {' '.join(self.node(port) for port in self.ports)} {self.plan.name}"]

    @staticmethod
    def node(port):
        """The deck's net of a port. A bus bit's brackets would read as an index in ngspice's
        vectors, so every character other than a letter, digit or underscore becomes one."""
        return re.sub(r"\W", "_", port.lower())

    def source(self, pin):
        return f"V{self.node(pin)}"

    def hold(self, pin, value):
        return f"{self.source(pin)} {self.node(pin)} 0 {self.level(value)}"

    def initial(self, stored, card=".ic", clock_high=False):
        levels = self.plan.stored(stored, clock_high)
        if not levels:
            return []
        return [card + " " + " ".join(f"v(xdut.{net})={self.level(value)}"
                                      for net, value in levels.items())]

    def signal_ports(self):
        return [port for port in self.ports if port not in ("VDD", "VSS", *self.plan.open_pins)]

    @staticmethod
    def control(body):
        return [".control", "set num_threads=1", *body, "quit", ".endc", ".end"]

    def edge(self, pin, start, ramp, rising):
        low, high = (0.0, self.vdd) if rising else (self.vdd, 0.0)
        return (f"{self.source(pin)} {self.node(pin)} 0 "
                f"pwl(0 {low} {start:.6g}n {low} {start + ramp:.6g}n {high})")

    # Clocked arcs: one run a slew, the loads in a loop
    def clocked(self, arc, slew, loads):
        plan = self.plan
        clock, out = plan.clock, plan.output
        ramp = self.ramp(slew)
        start = 0.1
        stops = [start + ramp + settle_time(self.corner, load, plan.decision) for load in loads]
        lines = self.head(f"{plan.name} {clock} to {out}, slew {slew} ns")
        lines += [self.hold(pin, value) for pin, value in arc.state.items()]
        lines.append(self.edge(clock, start, ramp, rising=True))
        lines.append(f"CLOAD {self.node(out)} 0 {loads[0]}p")
        lines += self.initial(1 - arc.output_value)
        sense = "rise" if arc.output_value else "fall"
        first, last = ((self.rules.lower, self.rules.upper) if arc.output_value
                       else (self.rules.upper, self.rules.lower))
        half = self.rules.middle * self.vdd
        body = []
        for index, (load, stop) in enumerate(zip(loads, stops)):
            largest = f" 0 {largest_step(load)}p" if plan.long_runs else ""
            body += [f"alter cload c={load}p",
                     f"tran {time_step(load)}p {stop:.6g}n{largest}",
                     "let delay = -1", "let slew = -1",
                     f"meas tran delay trig v({self.node(clock)}) val={half} rise=1 "
                     f"targ v({self.node(out)}) val={half} {sense}=1",
                     f"meas tran slew trig v({self.node(out)}) val={first * self.vdd} {sense}=1 "
                     f"targ v({self.node(out)}) val={last * self.vdd} {sense}=1",
                     f"meas tran charge integ i(vvdd) from={start}n to={stop - TAIL:.6g}n",
                     f"meas tran rest avg i(vvdd) from={stop - 0.1:.6g}n to={stop - TAIL:.6g}n",
                     f"meas tran final find v({self.node(out)}) at={stop - TAIL:.6g}n",
                     *[f'echo "result {name}{index} = $&{name}"' for name in ARC_FIGURES],
                     "destroy all"]
        lines += self.control(body)
        figures = tuple(f"{name}{index}" for index in range(len(loads)) for name in ARC_FIGURES)
        return "\n".join(lines) + "\n", figures, [(start, stop - TAIL) for stop in stops]

    # Setup and hold: one run a grid point, a bisection inside it
    def constraint(self, kind, arc, data_slew, clock_slew):
        """Bisection for the least setup (or hold) time at which the clocked arc still gives
        its value with at most PUSHOUT more delay; the data pins move together. The offset is
        from the data's midpoint to the clock's, positive when the data arrive before the
        clock (setup) or leave after it (hold)."""
        plan = self.plan
        clock, out = plan.clock, plan.output
        middle = self.rules.middle
        data_ramp, clock_ramp = self.ramp(data_slew), self.ramp(clock_slew)
        low, high = constraint_bounds(data_ramp, clock_ramp)
        clock_mid = 0.1 + data_ramp + max(high, -low)
        start = clock_mid - clock_ramp * middle
        stop = clock_mid + high + data_ramp + settle_time(self.corner, 0.0)
        lines = self.head(f"{plan.name} {kind} of {'/'.join(arc.state)}, "
                          f"data slew {data_slew} ns, clock slew {clock_slew} ns")
        lines.append(".param offset=0")
        before, after = (clock_mid - data_ramp * middle) * 1e-9, (clock_mid + data_ramp * (1 - middle)) * 1e-9
        for pin, value in arc.state.items():
            wanted, other = self.level(value), self.level(1 - value)
            if kind == "setup":
                first, second, shift = other, wanted, "- offset"
            else:
                first, second, shift = wanted, other, "+ offset"
            lines.append(f"{self.source(pin)} {self.node(pin)} 0 pwl(0 {first} {{{before:.6g} {shift}}} "
                         f"{first} {{{after:.6g} {shift}}} {second})")
        lines.append(self.edge(clock, start, clock_ramp, rising=True))
        lines.append(f"CLOAD {self.node(out)} 0 {self.rules.loads[0]}p")
        lines += self.initial(1 - arc.output_value)
        sense = "rise" if arc.output_value else "fall"
        half = middle * self.vdd
        wanted_out = self.level(arc.output_value)

        # Loop state lives in shell variables, since every run starts a new plot of vectors.
        def attempt(offset, limit):
            return [f"alterparam offset = {offset}",
                    "reset",
                    f"tran {max(10.0, stop * 1000 / 300):.3g}p {stop:.6g}n",
                    "let delay = 1",
                    f"meas tran delay trig v({self.node(clock)}) val={half} rise=1 "
                    f"targ v({self.node(out)}) val={half} {sense}=1",
                    f"meas tran final find v({self.node(out)}) at={stop - TAIL:.6g}n",
                    f"let good = (abs(final - {wanted_out}) lt {0.1 * self.vdd}) and (delay lt {limit})"]

        body = [*attempt(f"{high}e-9", "1"),
                f"let limit = delay * {1 + PUSHOUT}",
                'set limit = "$&limit"',
                'echo "result nominal = $&delay"',
                'echo "result nominal_good = $&good"',
                *attempt(f"{low}e-9", "$limit"),
                'echo "result low_good = $&good"',
                f"set low = {low}e-9", f"set high = {high}e-9",
                f"repeat {BISECTION_STEPS}",
                "let middle = ($low + $high) / 2",
                'set middle = "$&middle"',
                *attempt("$middle", "$limit"),
                "if good", "set high = $middle", "else", "set low = $middle", "end",
                "destroy all",
                "end",
                'echo "result offset = $high"']
        lines += self.control(body)
        return "\n".join(lines) + "\n", ("nominal", "nominal_good", "low_good", "offset")

    # Pin capacitance and passive energy: each pin moves to the other rail and back, in turn
    def capacitance(self, pins, slew):
        """One run in which each of pins in turn rises and falls once, while every other pin is
        at rest. In the shared run of a plan with long_runs a pin starts from its rest level, so
        that every later pin sees the rest state; otherwise it starts low. Returns the deck, its
        figures and, for each pin, {edge: (start, end)}, the window from the start of that edge
        to the next edge."""
        plan = self.plan
        ramp = self.ramp(slew)
        settle = settle_time(self.corner, 0.0, plan.decision + plan.settling)
        lines = self.head(f"{plan.name} {' '.join(pins)} capacitance")
        for other in self.signal_ports():
            if other not in (*pins, plan.output):
                lines.append(self.hold(other, plan.rest.get(other, 0)))
        body, figures, windows = [], [], []
        first = 0.1
        for index, pin in enumerate(pins):
            rest = plan.rest.get(pin, 0) if plan.long_runs else 0
            back = first + ramp + settle
            stop = back + ramp + settle
            at_rest, away = self.level(rest), self.level(1 - rest)
            lines.append(f"{self.source(pin)} {self.node(pin)} 0 pwl(0 {at_rest} {first:.6g}n {at_rest} "
                         f"{first + ramp:.6g}n {away} {back:.6g}n {away} {back + ramp:.6g}n {at_rest})")
            # Each window ends where the next edge starts; the last one a little before the run ends.
            edges = [(first, back, back), (back, stop, stop - TAIL)]
            senses = ("fall", "rise") if rest else ("rise", "fall")
            window = {}
            for sense, (at, close, end) in zip(senses, edges):
                charged = end if plan.settling else at + ramp
                body += [f"meas tran {sense}{index} integ i({self.source(pin).lower()}) "
                         f"from={at:.6g}n to={charged:.6g}n",
                         f"meas tran supply_{sense}{index} integ i(vvdd) from={at:.6g}n to={end:.6g}n"]
                figures += [f"{sense}{index}", f"supply_{sense}{index}"]
                if not plan.settling:
                    settled = "rest_high" if sense == "rise" else "rest_low"
                    body.append(f"meas tran {settled}{index} avg i(vvdd) "
                                f"from={close - 0.1:.6g}n to={end:.6g}n")
                    figures.append(f"{settled}{index}")
                window[sense] = (at, end)
            windows.append(window)
            first = stop
        lines += self.initial(plan.rest.get("Q", 1),
                              clock_high=bool(plan.clock and plan.rest.get(plan.clock)))
        largest = f" 0 {QUIET_STEP}p" if plan.long_runs else ""
        body = [f"tran 2p {first:.6g}n{largest}", *body,
                *[f'echo "result {name} = $&{name}"' for name in figures]]
        lines += self.control(body)
        return "\n".join(lines) + "\n", tuple(figures), windows

    # Leakage: the supply's current once a state has settled from its initial conditions
    def leakage(self, state):
        plan = self.plan
        lines = self.head(f"{plan.name} leakage, {when(state)}")
        for pin in self.signal_ports():
            if pin != plan.output:
                lines.append(self.hold(pin, state.get(pin, plan.rest.get(pin, 0))))
        if plan.memory:
            stored = state.get(plan.output, plan.rest.get("Q", 1))
            lines += self.initial(stored, clock_high=bool(plan.clock and state[plan.clock]))
        stop = LEAKAGE_SETTLE
        body = [f"tran 10p {stop}n",
                f"meas tran current avg i(vvdd) from={stop - 0.2:.6g}n to={stop - TAIL:.6g}n",
                'echo "result current = $&current"']
        figures = ("current",)
        if plan.clock:
            body += [f"meas tran final find v({self.node(plan.output)}) at={stop - TAIL:.6g}n",
                     'echo "result final = $&final"']
            figures += ("final",)
        lines += self.control(body)
        return "\n".join(lines) + "\n", figures


# ns from the initial conditions to the leakage measurement
LEAKAGE_SETTLE = 2.0
# Measures end this far (ns) before a run's last time point, which find cannot reach.
TAIL = 0.01
# Bounds of largest_step, and the largest time step of a capacitance run with long_runs, ps
SHORTEST_STEP = 2
LONGEST_STEP = 20
QUIET_STEP = 20
# A search's attempt past the limit leaves the output unswitched, so its delay is not found.
SEARCH_FAILURES = ("Error: measure  delay  trig(TARG) : out of interval",)
ARC_FIGURES = ("delay", "slew", "charge", "rest", "final")


def constraint_bounds(data_edge, clock_edge):
    """Search bounds in ns: from data that move well after the clock's edge to data that
    move well before it."""
    span = (data_edge + clock_edge) / 2 + 0.3
    return -span, span


def settle_time(corner, load, decision=0.0):
    """ns after an edge for the output to settle into a load of load pF, with room for the
    slow corner; decision is the ns that the cell takes before its output moves."""
    scale = 1.6 if corner.process == "ss" else 1.0
    return scale * (0.6 + decision + 8.0 * load)


def time_step(load):
    """Largest time step in ps: fine for small loads, where the output edge is fast."""
    return 2 if load < 0.01 else 5


def largest_step(load):
    """Largest time step in ps of a clocked run of a plan with long_runs. The output's edge
    lasts about 4.5 ps a fF at typ; a tenth of it, between the bounds, kept the random-bit
    latch's delays and slews within 1% of runs with time_step at every corner."""
    return min(LONGEST_STEP, max(SHORTEST_STEP, round(400 * load)))


# ---------------------------------------------------------------------------------------------
# Runs


def run(deck, figures, folder, tolerated=(), timeout=RUN_TIMEOUT):
    """One ngspice run in its own folder; returns its figures, all of which must be printed.
    An error line is fatal unless it starts with one of tolerated (a search's failed measure)."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    spiceinit = kit_file("libs.tech", "ngspice", ".spiceinit")
    shutil.copy(spiceinit, folder / ".spiceinit")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout, env=environment)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{folder}: ngspice did not finish in {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise CharacteriseError(f"{folder}: ngspice ended with exit {result.returncode}")
    values = parse_figures(log, folder, tolerated)
    missing = [name for name in figures if name not in values]
    if missing:
        raise CharacteriseError(f"{folder}: ngspice printed no {', '.join(missing)}")
    return values


def parse_figures(log, folder="ngspice", tolerated=()):
    values = {}
    for line in log.splitlines():
        if line.startswith("result "):
            match = FIGURE.match(line.strip())
            if not match:
                raise CharacteriseError(f"{folder}: unreadable line {line.strip()!r}")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"{folder}: unreadable value in {line.strip()!r}") from None
        elif line.startswith(tolerated) if tolerated else False:
            continue
        elif line.startswith("Error") or "simulation aborted" in line.lower():
            raise CharacteriseError(f"{folder}: ngspice reported {line.strip()!r}")
    return values


def pool(tasks, workers):
    """Runs tasks (key, deck, figures, folder[, tolerated]) on a pool of workers; returns
    {key: figures}."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as executor:
        futures = {executor.submit(run, *task[1:]): task[0] for task in tasks}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return results


# ---------------------------------------------------------------------------------------------
# Tables and results


@dataclass
class ArcTable:
    """Delay, transition and internal energy of one clocked arc on a slew by load grid."""
    arc: ClockedArc
    slews: list
    loads: list
    points: dict = field(default_factory=dict)   # (slew, load) -> (delay, transition, energy)
    checked: dict = field(default_factory=dict)  # axis -> midpoints already simulated

    def rows(self, column):
        return [[self.points[(slew, load)][column] for load in self.loads] for slew in self.slews]


@dataclass
class CellResult:
    plan: CellPlan
    corner: Corner
    area: float
    capacitance: dict = field(default_factory=dict)   # pin -> (rise pF, fall pF)
    passive: dict = field(default_factory=dict)       # pin -> (rise pJ, fall pJ)
    arcs: list = field(default_factory=list)          # ArcTable
    constraints: dict = field(default_factory=dict)   # (kind, arc index) -> 3 x 3 rows, ns
    constraint_slews: tuple = ()
    leakage: list = field(default_factory=list)       # (when, pW)
    standing: list = field(default_factory=list)      # (leakage state, supply current in A)
    slew_at: float = 0.0                              # slew of the capacitance runs


def leakage_states(plan):
    """Every legal state of the inputs and the stored output, with its 'when' string."""
    if not plan.clock:
        if plan.states:
            return [(dict(state),) for state in plan.states]
        if plan.inputs:
            return [({pin: plan.rest[pin] for pin in plan.inputs},)]
        return [({},)]
    # A random output holds either value in either clock state, whatever the data pins say;
    # those stay at rest.
    if plan.random:
        return [({plan.clock: clock, plan.output: stored},) for clock in (0, 1) for stored in (0, 1)]
    # While CLK is high the latch holds the decision of its rising edge, so a state whose
    # data disagree with the stored value depends on history. An operating point cannot fix
    # that, so such states are left out.
    states = []
    for clock in (0, 1):
        for arc in plan.arcs:
            for stored in (0, 1):
                if clock and stored != arc.output_value:
                    continue
                states.append(({plan.clock: clock, **arc.state, plan.output: stored},))
    return states


def capacitance_runs(plan):
    """The pins of each capacitance run: all in one, or one run a pin."""
    if plan.long_runs:
        return [plan.measured_pins]
    return [(pin,) for pin in plan.measured_pins]


def constrained_arcs(plan):
    """The arcs whose data pins get setup and hold times. A random output's arcs only force its
    decision, so its data pins have none."""
    return () if plan.random else plan.arcs


def standing_current(result, levels):
    """The supply current of the leakage run whose state levels meet, in A."""
    for state, current in result.standing:
        if all(levels.get(pin) == value for pin, value in state.items()):
            return current
    raise CharacteriseError(f"{result.plan.name}: no leakage state has "
                            f"{when({pin: levels[pin] for pin in sorted(levels)})}")


def constraint_value(figures, what):
    """The search's result in ns; the search must pass at its upper bound and fail at its
    lower one, or the limit lies outside them."""
    if figures["nominal_good"] != 1 or figures["low_good"] != 0:
        raise CharacteriseError(f"{what} does not bracket its limit")
    return figures["offset"] * 1e9


def check_level(final, value, vdd, what):
    """The output must end within a tenth of the supply of the rail that value names."""
    if abs(final - (vdd if value else 0.0)) > 0.1 * vdd:
        raise CharacteriseError(f"{what}: the output ends at {final:.3g} V, not at {value}")


def when(state):
    return "&".join(pin if value else "!" + pin for pin, value in state.items())


def interpolate(x0, x1, y0, y1, x):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def far_from(simulated, interpolated):
    allowed = max(BETWEEN_POINTS * abs(simulated), BETWEEN_POINTS_NS)
    return abs(simulated - interpolated) > allowed * (1 + 1e-9)


def midpoints(values, checked):
    return [round((a + b) / 2, 6) for a, b in zip(values, values[1:])
            if round((a + b) / 2, 6) not in checked]


class Characterisation:
    """The runs of a set of cells at a set of corners."""

    def __init__(self, plans, corner_list, netlists, areas, folder, workers):
        self.plans = plans
        self.corners = corner_list
        self.netlists = netlists
        self.areas = areas
        self.folder = Path(folder)
        self.workers = workers
        self.benches = {}
        self.results = {}
        simulated = {plan.name: self.joined_netlist(plan, netlists[plan.name]) if plan.long_runs
                     else netlists[plan.name] for plan in plans}
        for corner in corner_list:
            rules = conventions(corner)
            for plan in plans:
                bench = Bench(plan, corner, simulated[plan.name], rules)
                self.benches[(plan.name, corner.name)] = bench
                self.results[(plan.name, corner.name)] = CellResult(
                    plan, corner, areas[plan.name], constraint_slews=rules.constraint_slews,
                    slew_at=rules.slews[1])

    def joined_netlist(self, plan, netlist):
        """A copy of the netlist with its identical parallel devices joined, in the run folder:
        the trim legs are drawn as separate devices, and each device costs time in every step."""
        try:
            text = Path(netlist).read_text()
        except OSError as error:
            raise CharacteriseError(f"{netlist}: cannot read the extracted netlist ({error.strerror})") from None
        path = self.place("netlists", f"{plan.name}.spice")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(joined(text, plan.name))
        return path

    def place(self, *parts):
        return self.folder.joinpath(*[str(part) for part in parts])

    def run(self):
        tasks = []
        for (cell, corner), bench in self.benches.items():
            tasks += self.static_tasks(bench)
            tasks += self.arc_tasks(bench, bench.rules.slews, bench.rules.loads)
        values = pool(tasks, self.workers)
        self.take_static(values)
        self.take_arcs(values)
        for round_number in range(REFINE_ROUNDS):
            if not self.refine(round_number):
                break
        return self.results

    # Capacitance, passive energy, leakage and constraints
    def static_tasks(self, bench):
        plan, corner = bench.plan, bench.corner
        tasks = []
        for pins in capacitance_runs(plan):
            deck, figures, _ = bench.capacitance(pins, bench.rules.slews[1])
            folder = f"capacitance_{bench.node(pins[0])}" + ("_all" if len(pins) > 1 else "")
            tasks.append(((plan.name, corner.name, "capacitance", pins), deck, figures,
                          self.place(corner.name, plan.name, folder)))
        for index, (state,) in enumerate(leakage_states(plan)):
            deck, figures = bench.leakage(state)
            tasks.append(((plan.name, corner.name, "leakage", index), deck, figures,
                          self.place(corner.name, plan.name, f"leakage_{index}")))
        for kind in ("setup", "hold"):
            for arc_index, arc in enumerate(constrained_arcs(plan)):
                for data_index, data_slew in enumerate(bench.rules.constraint_slews):
                    for clock_index, clock_slew in enumerate(bench.rules.constraint_slews):
                        deck, figures = bench.constraint(kind, arc, data_slew, clock_slew)
                        key = (plan.name, corner.name, kind, arc_index, data_index, clock_index)
                        tasks.append((key, deck, figures, self.place(
                            corner.name, plan.name,
                            f"{kind}_{arc_index}_{data_index}_{clock_index}"), SEARCH_FAILURES))
        return tasks

    def take_static(self, values):
        for (cell, corner_name), bench in self.benches.items():
            plan, vdd = bench.plan, bench.vdd
            result = self.results[(cell, corner_name)]
            for index, (state,) in enumerate(leakage_states(plan)):
                figures = values[(cell, corner_name, "leakage", index)]
                if plan.clock:
                    check_level(figures["final"], state[plan.output], vdd,
                                f"{cell} at {corner_name}, state {when(state)}")
                result.standing.append((state, figures["current"]))
                # A cell with no path between its supplies reads a current of the solver's
                # noise, either sign; power drawn from VDD is never below zero.
                result.leakage.append((when(state), max(0.0, -figures["current"] * vdd * 1e12)))
            for pins in capacitance_runs(plan):
                figures = values[(cell, corner_name, "capacitance", pins)]
                windows = bench.capacitance(pins, result.slew_at)[2]
                for index, pin in enumerate(pins):
                    rise = abs(figures[f"rise{index}"]) / vdd * 1e12
                    fall = abs(figures[f"fall{index}"]) / vdd * 1e12
                    result.capacitance[pin] = (rise, fall)
                    energies = []
                    for sense, settled, level in (("rise", "rest_high", 1), ("fall", "rest_low", 0)):
                        at, end = windows[index][sense]
                        rest = (standing_current(result, dict(plan.rest, **{pin: level}))
                                if plan.settling else figures[f"{settled}{index}"])
                        charge = -(figures[f"supply_{sense}{index}"] - rest * (end - at) * 1e-9)
                        energies.append(charge * vdd * 1e12)
                    result.passive[pin] = tuple(energies)
            for kind in ("setup", "hold"):
                for arc_index, arc in enumerate(constrained_arcs(plan)):
                    rows = []
                    for data_index in range(len(result.constraint_slews)):
                        row = []
                        for clock_index in range(len(result.constraint_slews)):
                            key = (cell, corner_name, kind, arc_index, data_index, clock_index)
                            row.append(constraint_value(values[key], f"{cell} at {corner_name}: "
                                                        f"the {kind} search for {arc.when}"))
                        rows.append(row)
                    result.constraints[(kind, arc_index)] = rows

    # Clocked arcs
    def arc_tasks(self, bench, slews, loads, tag="grid"):
        plan, corner = bench.plan, bench.corner
        tasks = []
        for arc_index, arc in enumerate(plan.arcs):
            for slew in slews:
                deck, figures, _ = bench.clocked(arc, slew, list(loads))
                key = (plan.name, corner.name, "arc", arc_index, slew, tuple(loads))
                tasks.append((key, deck, figures, self.place(
                    corner.name, plan.name, f"arc_{arc_index}_{tag}_{slew}")))
        return tasks

    def arc_points(self, bench, arc, values, slew, loads):
        """{load: (delay ns, transition ns, energy pJ)} of one run."""
        windows = bench.clocked(arc, slew, list(loads))[2]
        points = {}
        vdd = bench.vdd
        for index, load in enumerate(loads):
            start, stop = windows[index]
            check_level(values[f"final{index}"], arc.output_value, vdd,
                        f"{bench.plan.name} at {bench.corner.name}, {arc.when}, {slew} ns, {load} pF")
            rest = values[f"rest{index}"]
            if bench.plan.settling:
                result = self.results[(bench.plan.name, bench.corner.name)]
                rest = standing_current(result, {bench.plan.clock: 1, bench.plan.output: arc.output_value})
            charge = -(values[f"charge{index}"] - rest * (stop - start) * 1e-9)
            energy = charge * vdd * 1e12
            if arc.output_value:
                energy -= load * vdd * vdd
            points[load] = (values[f"delay{index}"] * 1e9, values[f"slew{index}"] * 1e9, energy)
        return points

    def take_arcs(self, values):
        for (cell, corner_name), bench in self.benches.items():
            result = self.results[(cell, corner_name)]
            loads = tuple(bench.rules.loads)
            for arc_index, arc in enumerate(bench.plan.arcs):
                table = ArcTable(arc, list(bench.rules.slews), list(loads))
                for slew in table.slews:
                    key = (cell, corner_name, "arc", arc_index, slew, loads)
                    for load, point in self.arc_points(bench, arc, values[key], slew, loads).items():
                        table.points[(slew, load)] = point
                result.arcs.append(table)

    def refine(self, round_number):
        """Adds the slew midpoints, then the load midpoints, at which a simulation lies further
        from the table's interpolation than allowed; returns whether any point was added.
        Midpoints are simulated along the table's outer rows and columns, and a midpoint that
        is added gets its whole row or column."""
        added = self.refine_axis(round_number, "slew")
        return self.refine_axis(round_number, "load") or added

    def refine_axis(self, round_number, axis):
        tasks, pending = [], []
        for (cell, corner_name), bench in self.benches.items():
            for arc_index, table in enumerate(self.results[(cell, corner_name)].arcs):
                checked = table.checked.setdefault(axis, set())
                values_along = table.slews if axis == "slew" else table.loads
                middle = midpoints(values_along, checked)
                checked.update(middle)
                if not middle:
                    continue
                if axis == "slew":
                    outer = [table.loads[0], table.loads[-1]]
                    runs = [(slew, outer) for slew in middle]
                else:
                    runs = [(slew, middle) for slew in (table.slews[0], table.slews[-1])]
                for slew, loads in runs:
                    key = (cell, corner_name, "arc", arc_index, slew, tuple(loads))
                    deck, figures, _ = bench.clocked(table.arc, slew, loads)
                    tasks.append((key, deck, figures, self.place(
                        corner_name, cell, f"arc_{arc_index}_{axis}{round_number}_{slew}_{len(loads)}")))
                    pending.append((bench, table, slew, loads, key))
        values = pool(tasks, self.workers)
        found = {}
        for bench, table, slew, loads, key in pending:
            for load, point in self.arc_points(bench, table.arc, values[key], slew, loads).items():
                found.setdefault(id(table), (bench, table, {}))[2][(slew, load)] = point
        wanted = []
        for bench, table, points in found.values():
            for (slew, load), point in points.items():
                if axis == "slew":
                    below = max(value for value in table.slews if value < slew)
                    above = min(value for value in table.slews if value > slew)
                    neighbours = (below, above, table.points[(below, load)], table.points[(above, load)], slew)
                    extra = slew
                else:
                    below = max(value for value in table.loads if value < load)
                    above = min(value for value in table.loads if value > load)
                    neighbours = (below, above, table.points[(slew, below)], table.points[(slew, above)], load)
                    extra = load
                low, high, low_point, high_point, at = neighbours
                if any(far_from(point[column], interpolate(low, high, low_point[column],
                                                           high_point[column], at))
                       for column in (0, 1)):
                    wanted.append((bench, table, extra))
        wanted = {(id(table), extra): (bench, table, extra) for bench, table, extra in wanted}
        tasks, pending = [], []
        for bench, table, extra in wanted.values():
            arc_index = self.results[(bench.plan.name, bench.corner.name)].arcs.index(table)
            runs = ([(extra, list(table.loads))] if axis == "slew"
                    else [(slew, [extra]) for slew in table.slews])
            for slew, loads in runs:
                key = (bench.plan.name, bench.corner.name, "arc", arc_index, slew, tuple(loads), "add")
                deck, figures, _ = bench.clocked(table.arc, slew, loads)
                tasks.append((key, deck, figures, self.place(
                    bench.corner.name, bench.plan.name, f"arc_{arc_index}_add{axis}{round_number}_{slew}_{extra}")))
                pending.append((bench, table, slew, loads, key))
        values = pool(tasks, self.workers)
        for bench, table, slew, loads, key in pending:
            table.points.update({(slew, load): point for load, point in
                                 self.arc_points(bench, table.arc, values[key], slew, loads).items()})
        for bench, table, extra in wanted.values():
            if axis == "slew":
                table.slews = sorted(table.slews + [extra])
            else:
                table.loads = sorted(table.loads + [extra])
        return bool(wanted)
