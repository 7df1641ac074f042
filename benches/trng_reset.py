"""trngreset bench: the random-bit latch's balance after a decided 1 and after a decided 0, through the
block's reset, for one run.

Each history starts from a held decision (TA and TB set by .ic, CLK high), holds CLK low for the
block's 12.5 ns and releases the latch with a charge injected into TA and out of TB at the rise, as
the trng bench does. A pair of runs about the last estimate reads TA - TB on a grid after the rise and
interpolates the turning point at the latest time at which both are linear; the search ends on a
pair FINAL either side of its estimate that decides both ways. The figure is the difference between
the two balances over the kT/C noise sigma.
"""
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trng import BenchError, kt_over_c, number, read_capacitance, run  # noqa: E402

# The block's first trial code: coarse 32 (the successive approximation's first bit) and fine 23
CODE = (32, 23)
COARSE_BITS = 6
PINS = 13
HISTORIES = ("one", "zero")       # Q high (TA won) and Q low (TB won) before the reset
HELD = 1e-9                       # CLK high from the held decision until its fall's midpoint
RESET = 12.5e-9                   # CLK low, midpoint to midpoint: the block's high phase of clk;
                                  # a run with the parameter reset_ns (signoff's --at) takes that
EDGE = 50e-12                     # CLK's fall and rise
WINDOW = {"tt": 1.2e-9, "ss": 2.0e-9, "ff": 0.8e-9}   # after the rise's midpoint
GRID = 16                         # times on which TA - TB is read, the last at the window's end
LINEAR = 0.2                      # TA - TB is linear in the injected difference below this, V
PULSE = 2e-12                     # the injection, with 0.5 ps ramps, from the rise's midpoint
LOAD = 5e-15                      # on Q
# Each round runs a pair about the last estimate. The first pair is wide; a pair that brackets the
# turning point is followed by one FINAL apart either side of its estimate, which must bracket it too.
FIRST = 4e-3
FINAL = 25e-6
ROUNDS = 8

Run = namedtuple("Run", "difference start grid")


def trim_levels(vdd, code=CODE):
    """TRIM[0] to TRIM[12] for a (coarse, fine) code."""
    coarse, fine = code
    word = coarse | fine << COARSE_BITS
    return [vdd if word >> pin & 1 else 0.0 for pin in range(PINS)]


def times(process, reset=RESET):
    """The rise's midpoint, the grid after it and the run's end."""
    rise = HELD + reset
    window = WINDOW[process]
    grid = [rise + window * (point + 1) / GRID for point in range(GRID)]
    return rise, grid, grid[-1]


def clock(vdd, process, reset=RESET):
    rise, _, _ = times(process, reset)
    half = EDGE / 2
    points = [(0, vdd), (HELD - half, vdd), (HELD + half, 0), (rise - half, 0), (rise + half, vdd)]
    return " ".join(f"{time * 1e12:.4f}p {level:g}" for time, level in points)


def common(header, netlist, vdd, code=CODE):
    trims = "\n".join(f"VT{pin} trim{pin} 0 {level:g}" for pin, level in enumerate(trim_levels(vdd, code)))
    return (f".include {header}\n.include {netlist}\n\nVDD vdd 0 {vdd:g}\n{trims}\n")


def instance(name, clk):
    pins = " ".join(f"trim{pin}" for pin in range(PINS))
    return f"X{name} {clk} {pins} q{name} vdd 0 gsb_trng_1\nCQ{name} q{name} 0 {LOAD:g}\n"


def capacitance_deck(header, netlist, vdd):
    """Differential capacitance of a latch node in reset, 2 Im(i / (vTA - vTB)) / w at 1 GHz."""
    return ("* trngreset: node capacitance in reset\n" + common(header, netlist, vdd)
            + "VCLK clk 0 0\n" + instance("dut", "clk")
            + "IACA 0 xdut.ta dc 0 ac 1\nIACB xdut.tb 0 dc 0 ac 1\n"
            + ".option noopiter gminsteps=3\n.control\nset num_threads=1\nset numdgt=10\nop\n"
            + "ac lin 1 1e9 1e9\nlet ceff = 2 * imag(1 / (v(xdut.ta) - v(xdut.tb))) / (2 * pi * 1e9)\n"
            + 'echo "capacitance $&ceff"\n.endc\n.end\n')


def runs_deck(header, netlist, vdd, process, ceff, history, differences, reset=RESET):
    """One transient for each injected difference, all from the same held decision. Every deck of a
    run holds the same devices in the same order under the sample's seed, so all draw the same
    mismatch."""
    rise, grid, stop = times(process, reset)
    high, low = (vdd, 0) if history == "one" else (0, vdd)
    lines = [f"* trngreset: balance after a decided {history} and the reset", common(header, netlist, vdd),
             f"VCLK clk 0 pwl({clock(vdd, process, reset)})", instance("dut", "clk"),
             "* A DC source that each run alters times a pulse of unit area, so that no reset reads the",
             "* models again.",
             "VCHARGE charge 0 0",
             f"VSHAPE shape 0 pwl(0 0 {rise * 1e12:.4f}p 0 {(rise + PULSE / 4) * 1e12:.4f}p "
             f"{1 / (PULSE * 0.75):.10g} {(rise + PULSE * 3 / 4) * 1e12:.4f}p {1 / (PULSE * 0.75):.10g} "
             f"{(rise + PULSE) * 1e12:.4f}p 0)",
             "BA 0 xdut.ta i = v(charge) * v(shape)", "BB xdut.tb 0 i = v(charge) * v(shape)",
             f".ic v(xdut.ta)={high:g} v(xdut.tb)={low:g}",
             ".control", "set num_threads=1", "set numdgt=10"]
    for index, difference in enumerate(differences):
        lines += [f"alter VCHARGE dc = {difference * ceff / 2:.10g}", f"tran 10p {stop * 1e12:.4f}p 0 40p",
                  "let vd = v(xdut.ta) - v(xdut.tb)",
                  f"meas tran start find vd at={(rise - EDGE) * 1e12:.4f}p",
                  f'echo "run {index} start $&start"']
        for point, time in enumerate(grid):
            lines += [f"meas tran p{point} find vd at={time * 1e12:.4f}p", f'echo "run {index} point {point} $&p{point}"']
        lines.append("destroy all")
    return "\n".join(lines + [".endc", ".end", ""])


def read_runs(log, history, differences):
    """Each run's TA - TB before the rise and on the grid, checked for completeness."""
    starts = {int(index): number(value) for index, value in re.findall(r"^run (\d+) start (\S+)$", log, re.M)}
    points = {}
    for index, point, value in re.findall(r"^run (\d+) point (\d+) (\S+)$", log, re.M):
        points.setdefault(int(index), {})[int(point)] = number(value)
    found = []
    for index, difference in enumerate(differences):
        grid = points.get(index, {})
        if index not in starts or sorted(grid) != list(range(GRID)):
            raise BenchError(f"run {index} ({history}, {difference * 1e3:g} mV) is missing from the log")
        found.append(Run(difference, starts[index], [grid[point] for point in range(GRID)]))
    if len(starts) != len(differences) or len(points) != len(differences):
        raise BenchError(f"the log holds {len(starts)} runs for {len(differences)}")
    return found


def turning_point(low, high):
    """The injected difference at which TA - TB turns, by a line through two runs at the latest grid
    time at which both are linear; None where they never are or do not differ."""
    for point in reversed(range(GRID)):
        a, b = low.grid[point], high.grid[point]
        if abs(a) < LINEAR and abs(b) < LINEAR and b != a:
            gain = (b - a) / (high.difference - low.difference)
            if gain > 0:
                return low.difference - a / gain
    return None


def next_pair(centre, width, low, high):
    """(done, turning point, next centre, next half width) from one round's pair."""
    brackets = low.grid[-1] < 0 < high.grid[-1]
    turn = turning_point(low, high)
    if turn is None:
        if brackets:
            return False, None, centre, width / 4
        # Both held one way from the start: the turning point lies past their start difference.
        start = (low.start + high.start) / 2
        return False, None, -start, max(width, abs(start) / 4)
    if brackets and width <= FINAL * (1 + 1e-9):
        return True, turn, turn, width
    return False, turn, turn, FINAL if brackets else max(FINAL, abs(turn - centre) / 4)


def balance(simulate_pair):
    """The latch's own TA - TB after one history, the negative of the turning point. simulate_pair
    takes a pair of injected differences and returns their Runs."""
    centre, width = 0.0, FIRST
    for _ in range(ROUNDS):
        low, high = simulate_pair([centre - width, centre + width])
        done, turn, centre, width = next_pair(centre, width, low, high)
        if done:
            return -turn
    raise BenchError(f"no turning point after {ROUNDS} rounds")


def figures(ceff, temp, balances):
    noise = kt_over_c(temp, ceff)
    memory = balances["one"] - balances["zero"]
    return [f"node_ff = {ceff * 1e15:.3f}", f"noise_mv = {noise * 1e3:.4f}",
            f"balance_one_mv = {balances['one'] * 1e3:.4f}", f"balance_zero_mv = {balances['zero'] * 1e3:.4f}",
            f"memory_mv = {memory * 1e3:.4f}", f"memory_over_noise = {abs(memory) / noise:.4f}"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    process = os.environ["SIGNOFF_PROCESS"]
    if process not in WINDOW:
        raise BenchError(f"no window for process {process}")
    reset_ns = float(os.environ.get("SIGNOFF_RESET_NS", RESET * 1e9))
    if not 1 <= reset_ns <= 100:
        raise BenchError(f"a reset of {reset_ns:g} ns is outside 1 to 100 ns")
    reset = reset_ns * 1e-9
    ceff = read_capacitance(run(capacitance_deck(header, netlist, vdd), folder, "capacitance"))
    balances = {}
    for history in HISTORIES:
        rounds = []

        def simulate_pair(differences):
            name = f"{history}{len(rounds)}"
            rounds.append(name)
            text = runs_deck(header, netlist, vdd, process, ceff, history, differences, reset)
            return read_runs(run(text, folder, name), history, differences)

        try:
            balances[history] = balance(simulate_pair)
        except BenchError as error:
            raise BenchError(f"after a decided {history}: {error}") from None
    print("\n".join(figures(ceff, temp, balances)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"trngreset bench: {error}", file=sys.stderr)
        sys.exit(1)
