"""trng bench: the random-bit latch's trim cover and fine step against its noise, for one run."""
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

DECK = Path(__file__).with_name("trng.sp")
BOLTZMANN = 1.380649e-23
COARSE_BITS = 6
FINE_BITS = 7
CENTRE = (31, 0)
LOW_END = (63, 127)     # both codes raise the legs on side A, which lowers the balance
HIGH_END = (0, 0)
# The coarse code at which the random-bit study finds the largest fine steps (Random-bit study, The
# trim), and the fine codes at both ends of every binary carry, where its full sweep finds them
STEP_COARSE = 63
FINE_CODES = sorted({(1 << FINE_BITS) - 2, (1 << FINE_BITS) - 1}
                    | {code for bit in range(FINE_BITS) for code in ((1 << bit) - 1, 1 << bit)})
WINDOW = {"tt": 0.8e-9, "ss": 1.3e-9, "ff": 0.55e-9}   # from the clock edge, which starts at 0
GRID = 16               # grid spacing, as a fraction of the window
POINTS = GRID - 1       # grid times 2 .. GRID spacings; the last is the window's end
SHORT = 0.5             # a search's first pair stops half way through the window
SPAN = 0.1              # range of a search's first pair, V
BEYOND = 0.01           # the end's first pair reaches this far past the centre's turning point, V
RESOLUTION = 0.0001     # stated resolution of the cover searches' balances, V
# A search's last run passes the run before by this share of that run's own move, plus this many
# volts; a fine code's first run starts nearer, so it passes by less.
PAST = (0.25, 20e-6)
FINE_PAST = (0.1, 5e-6)

# One line of the deck's table, whose rules the deck lists; "source" and "within" name earlier
# stages. A stage of rule 7 takes its least move past as its width. "within" names the run before
# a search's last run: the two must decide opposite ways and hold the turning point between them.
# "step" marks a fine code's balance.
Stage = namedtuple("Stage", "name coarse fine rule source centre width runs short step within")


class BenchError(RuntimeError):
    pass


def refine(name, coarse, fine, rule, source, past, step=None):
    """One run from the given rule, then one just past that run's turning point."""
    return [Stage(f"{name} run", coarse, fine, rule, source, 0.0, 0.0, 1, False, None, None),
            Stage(name, coarse, fine, 7, f"{name} run", *past, 1, False, step, f"{name} run")]


def search(name, coarse, fine, rule, source, centre):
    """A wide pair that stops short, then two runs about its turning point."""
    return ([Stage(f"{name} far", coarse, fine, rule, source, centre, SPAN / 2, 2, True, None, None)]
            + refine(name, coarse, fine, 1, f"{name} far", PAST))


def cover_stages():
    """The centre code from zero, then from its turning point the end that cancels its balance. The
    end's first pair reaches a little past the centre, so that an end on the wrong side still gives
    a cover, below zero."""
    return (search("centre", *CENTRE, 0, None, 0.0)
            + search("end", None, None, 2, "centre", SPAN / 2 - BEYOND))


def step_stages():
    """The fine codes at STEP_COARSE. Fine code 0 is searched upward from the centre's turning point;
    a code next to the one before it takes one run from a straight prediction, and fine code 1 and
    the first code after a gap take two, since their first run may start further off."""
    stages = [Stage("anchor far", STEP_COARSE, 0, 3, "centre", SPAN / 2, SPAN / 2, 2, True, None, None),
              Stage("anchor run", STEP_COARSE, 0, 1, "anchor far", 0.0, 0.0, 1, False, None, None)]
    # The first run of fine code 0 may start some 0.3 mV off, and a line through a run that far
    # out is off by some 1 uV, so a third run takes the line between the two nearest ones.
    stages += refine("fine 0 past", STEP_COARSE, 0, 1, "anchor run", PAST)
    stages.append(Stage("fine 0", STEP_COARSE, 0, 7, "fine 0 past", *FINE_PAST, 1, False, 0, "fine 0 past"))
    for before, fine in zip(FINE_CODES, FINE_CODES[1:]):
        if fine == 1 or fine - before > 1:
            stages += refine(f"fine {fine}", STEP_COARSE, fine, 6 if fine == 1 else 5, None, FINE_PAST, fine)
        else:
            stages.append(Stage(f"fine {fine}", STEP_COARSE, fine, 4, None, 0.0, 0.0, 1, False, fine, None))
    return stages


def code_number(coarse, fine):
    return coarse | fine << COARSE_BITS


def table(stages):
    """The deck's stage table, one compose line a column."""
    index = {stage.name: number for number, stage in enumerate(stages)}
    columns = {
        "stagecode": [-1 if stage.coarse is None else code_number(stage.coarse, stage.fine)
                      for stage in stages],
        "stagerule": [stage.rule for stage in stages],
        "stagefrom": [index[stage.source] if stage.source else 0 for stage in stages],
        "stagecentre": [stage.centre for stage in stages],
        "stagewidth": [stage.width for stage in stages],
        "stageruns": [stage.runs for stage in stages],
        "stageshort": [int(stage.short) for stage in stages],
        "stagefine": [-1 if stage.step is None else stage.step for stage in stages],
    }
    return "\n".join(f"compose {name} values {' '.join(f'({value:g})' for value in values)}"
                     for name, values in columns.items())


def deck(header, netlist, vdd, process, stages):
    """benches/trng.sp with its braces filled; header and netlist are paths."""
    window = WINDOW[process]
    values = {"header": header, "netlist": netlist, "vdd": f"{vdd:g}", "half": f"{vdd / 2:g}",
              "stop": f"{window:.6g}",
              "short": f"{window * SHORT:.6g}", "spacing": f"{window / GRID:.6g}",
              "points": f"{POINTS}", "grid": f"{GRID}", "shortpoints": f"{round(GRID * SHORT) - 1}",
              "table": table(stages)}
    text = DECK.read_text()
    for name, value in values.items():
        text = text.replace("{" + name + "}", str(value))
    left = re.findall(r"\{\w+\}", text)
    if left:
        raise BenchError(f"the deck has unfilled fields {', '.join(sorted(set(left)))}")
    return text


def run(text, folder, name="trng"):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=3000)
    log = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(log)
    if done.returncode != 0 or re.search(r"^Error|error:|out of interval", log, re.M):
        raise BenchError(f"ngspice failed in {folder / name}.sp, see {name}.out")
    return log


def read_capacitance(log):
    found = re.findall(r"^capacitance (\S+)$", log, re.M)
    if len(found) != 1:
        raise BenchError("no capacitance line")
    value = number(found[0])
    if not 1e-15 < value < 1e-12:
        raise BenchError(f"capacitance {value} F is out of any sensible range")
    return value


def read_opening(log):
    """Time at which the equalizer opens, s; the clock edge takes 20 ps from 0."""
    found = re.findall(r"^opens (\S+)$", log, re.M)
    if len(found) != 1:
        raise BenchError("no line for the equalizer's opening")
    value = number(found[0])
    if not 10e-12 < value < 200e-12:
        raise BenchError(f"the equalizer opens at {value} s, outside the clock edge's 10 to 200 ps")
    return value


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"unreadable number {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"number {text!r} is not finite")
    return value


STAGE_LINE = re.compile(r"^stage (\S+) code (\S+) grid (\S+)\nlow = (\S+)\nhigh = (\S+)\nendlow = (\S+)\n"
                        r"endhigh = (\S+)\nturn = (\S+)$", re.M)
Turn = namedtuple("Turn", "turn code low high end")


def read_stages(log, stages):
    """The turning point (V of injected difference) and code of every stage, by name, each checked.

    A pair needs two neighbouring grid times at which both its runs are linear, and a single run
    one such time; a pair must hold its turning point, so that a search whose range misses it fails.
    A search's last run must decide the other way from the run before it, with the turning point
    between the two. A search's last run and every fine code must still be linear at the window's
    end, so that the balance there needs no extension in time.
    """
    rows = STAGE_LINE.findall(log)
    if len(rows) != len(stages):
        raise BenchError(f"{len(rows)} stage lines for {len(stages)} stages")
    found = {}
    for index, (stage, row) in enumerate(zip(stages, rows)):
        at, code, grid, low, high, end_low, end_high, turn = (number(value) for value in row)
        where = f"stage {stage.name}"
        if at != index:
            raise BenchError(f"{where}: line of stage {at:g} in its place")
        if stage.coarse is not None and code != code_number(stage.coarse, stage.fine):
            raise BenchError(f"{where}: ran code {code:g}")
        if stage.within is not None or stage.step is not None:
            if grid != POINTS - 1:
                raise BenchError(f"{where}: TA - TB is no longer linear in the charge at the window's end")
        elif grid < 1:
            raise BenchError(f"{where}: no two grid times at which TA - TB is linear in the charge")
        if stage.runs == 2:
            bounds = (low, high)
        elif stage.within is not None:
            before = found[stage.within]
            if (before.end < 0) == (end_low < 0):
                raise BenchError(f"{where}: the runs at {before.low * 1e3:g} and {low * 1e3:g} mV decide the "
                                 f"same way, so they do not bracket the turning point")
            bounds = sorted((before.low, low))
        else:
            bounds = (-math.inf, math.inf)
        if not bounds[0] <= turn <= bounds[1]:
            raise BenchError(f"{where}: turning point {turn * 1e3:g} mV lies outside "
                             f"{bounds[0] * 1e3:g} to {bounds[1] * 1e3:g} mV")
        found[stage.name] = Turn(turn, code, low, high, end_low)
    return found


def kt_over_c(temp, ceff):
    return math.sqrt(2 * BOLTZMANN * (temp + 273.15) / ceff)


def cover(centre, end, resolution):
    """Trim reach from the centre code toward zero over the centre's own offset. An end that lies
    on the far side of the centre gives a negative reach, and so a cover below zero."""
    reach = centre - end if centre > 0 else end - centre
    return reach / max(abs(centre), resolution)


def cover_balances(turns):
    """Balances (V) of the centre code and of the end that cancels it; a balance is the latch's own
    difference TA - TB, the negative of the injected difference at the turning point."""
    centre, end = -turns["centre"].turn, -turns["end"].turn
    code, side = turns["end"].code, code_number(*(LOW_END if centre > 0 else HIGH_END))
    if code != side:
        raise BenchError(f"the end searched (code {code:g}) does not cancel the centre's balance")
    return centre, end


def worst_step(balances):
    """Largest |difference| between neighbouring measured codes that differ by one."""
    steps = [(abs(balances[code + 1] - balances[code]), code)
             for code in balances if code + 1 in balances]
    if not steps:
        raise BenchError("no pair of neighbouring fine codes")
    return max(steps)


def figures(log, stages, temp):
    """The figures of one run, as printed lines, from its log."""
    ceff = read_capacitance(log)
    opening = read_opening(log)
    turns = read_stages(log, stages)
    centre, end = cover_balances(turns)
    lines = [f"offset_mv = {centre * 1e3:.4f}", f"cover = {cover(centre, end, RESOLUTION):.4f}",
             f"opens_ps = {opening * 1e12:.2f}"]
    fine = {stage.step: -turns[stage.name].turn for stage in stages if stage.step is not None}
    if fine:
        step, code = worst_step(fine)
        noise = kt_over_c(temp, ceff)
        lines += [f"node_ff = {ceff * 1e15:.3f}", f"noise_mv = {noise * 1e3:.4f}",
                  f"step_mv = {step * 1e3:.4f}", f"step_fine = {code}",
                  f"step_over_noise = {step / noise:.4f}"]
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    process = os.environ["SIGNOFF_PROCESS"]
    # A mismatch sample needs cover only; the fine steps are judged at the corners.
    sample = "_mismatch" in header.read_text()
    stages = cover_stages() + ([] if sample else step_stages())
    log = run(deck(header, netlist, vdd, process, stages), folder)
    print("\n".join(figures(log, stages, temp)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"trng bench: {error}", file=sys.stderr)
        sys.exit(1)
