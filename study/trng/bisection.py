"""The random-bit study's deck and bisection searches, the trng bench as first built."""
import math
import re

BOLTZMANN = 1.380649e-23
COARSE_BITS = 6
FINE_BITS = 7
CENTRE = (31, 0)
# Fine steps are measured at both ends of the coarse code and at the centre.
FINE_COARSE = (0, CENTRE[0], (1 << COARSE_BITS) - 1)
LOW_END = (63, 127)     # both codes raise the legs on side A, which lowers the balance
HIGH_END = (0, 0)
EDGE = 50e-12
RISE = 20e-12
PULSE = 2e-12
STEP = "10p"
WINDOW = {"tt": 0.8e-9, "ss": 1.3e-9, "ff": 0.55e-9}
SPAN = 0.1                  # largest balance searched for cover, V
COVER_STEPS = 9             # 0.4 mV


class BenchError(RuntimeError):
    pass


def set_code(coarse, fine, vdd):
    bits = coarse | fine << COARSE_BITS
    return "".join(f"alter VT{k} dc = {vdd if bits >> k & 1 else 0}\n" for k in range(COARSE_BITS + FINE_BITS))


def deck(header, netlist, vdd, control, cell="gsb_trng_1"):
    """The cell with its TRIM pins on sources, a clock edge and a charge injected at release.

    The charge is v(charge) coulombs, a DC source that the searches alter, times a pulse of unit
    area; alter needs no reset, which would read the models again at every step.
    """
    pins = " ".join(f"trim{k}" for k in range(COARSE_BITS + FINE_BITS))
    at = EDGE + RISE / 2
    peak = 1 / (PULSE * 0.75)
    sources = "".join(f"VT{k} trim{k} 0 0\n" for k in range(COARSE_BITS + FINE_BITS))
    return (f"* trng bench\n{header}\n{netlist}\n"
            f"VDD vdd 0 {vdd}\nVCLK clk 0 pwl(0 0 {EDGE} 0 {EDGE + RISE} {vdd})\n{sources}"
            f"Xdut clk {pins} q vdd 0 {cell}\nCQ q 0 5f\n"
            f"VCHARGE charge 0 0\nVSHAPE shape 0 pwl(0 0 {at} 0 {at + PULSE / 4} {peak} "
            f"{at + PULSE * 3 / 4} {peak} {at + PULSE} 0)\n"
            # Equal and opposite charge into the latch nodes, which have no pin
            "BA 0 xdut.ta i = v(charge) * v(shape)\nBB xdut.tb 0 i = v(charge) * v(shape)\n"
            "IACA 0 xdut.ta dc 0 ac 1\nIACB xdut.tb 0 dc 0 ac 1\n"
            f".control\nset num_threads=1\n{control}.endc\n.end\n")


def capacitance_control(vdd):
    """Differential capacitance of a latch node in reset, 2 Im(i / (vTA - vTB)) / w at 1 GHz."""
    # The search's vectors are made before any analysis, so that they stay in the constant plot.
    return ("let ceff = 0\nlet lo = 0\nlet hi = 0\nlet mid = 0\nlet centre = 0\nlet anchor = 0\n" + set_code(*CENTRE, vdd)
            + "op\nac lin 1 1e9 1e9\n"
            "let ceff = 2 * imag(1 / (v(xdut.ta) - v(xdut.tb))) / (2 * pi * 1e9)\n"
            'echo "capacitance $&ceff"\n')


def search_control(label, code, vdd, steps, process, low, high, anchored=False, step=STEP, stop=None):
    """Bisection on the injected charge, from low to high volts of difference (2 q / C); the
    decision is the sign of TA - TB at the end of the window, or at stop. Without a code, the
    search runs at the code that is set; anchored, the span is about the charge that the last
    search without anchored found."""
    stop = stop or EDGE + WINDOW[process]
    start = "anchor + " if anchored else ""
    keep = "" if anchored else "let anchor = (lo + hi) / 2\n"
    return ((set_code(*code, vdd) if code else "") + f"""\
let lo = {start}{low} * ceff / 2
let hi = {start}{high} * ceff / 2
repeat {steps}
  let mid = (lo + hi) / 2
  alter VCHARGE dc = $&mid
  tran {step} {stop}
  let vd = v(xdut.ta)[length(time) - 1] - v(xdut.tb)[length(time) - 1]
  if vd > 0
    let hi = mid
  else
    let lo = mid
  end
  destroy
end
echo "balance {label} $&lo $&hi"
{keep}""")


def read_capacitance(log):
    found = re.findall(r"^capacitance (\S+)$", log, re.M)
    if len(found) != 1:
        raise BenchError("no capacitance line")
    value = float(found[0])
    if not 1e-15 < value < 1e-12:
        raise BenchError(f"capacitance {value} F is out of any sensible range")
    return value


def read_balances(log, ceff, labels, low, high):
    """Balance (V) of each label: the latch's own difference TA - TB at that code, the negative
    of the difference injected at the decision's turning point."""
    balances = {}
    for label, lo, hi in re.findall(r"^balance (\S+) (\S+) (\S+)$", log, re.M):
        if label not in labels:
            continue
        lo, hi = 2 * float(lo) / ceff, 2 * float(hi) / ceff
        if lo <= low + abs(low) * 1e-3 or hi >= high - abs(high) * 1e-3:
            raise BenchError(f"balance of {label} lies outside the searched {low * 1e3:g} to {high * 1e3:g} mV")
        balances[label] = -(lo + hi) / 2
    missing = set(labels) - set(balances)
    if missing:
        raise BenchError(f"no balance for {', '.join(sorted(missing))}")
    return balances


def kt_over_c(temp, ceff):
    return math.sqrt(2 * BOLTZMANN * (temp + 273.15) / ceff)


def cover_control(vdd, process):
    """The centre code's balance, then the end of the trim on the side that cancels it."""
    return (search_control("centre", CENTRE, vdd, COVER_STEPS, process, -SPAN, SPAN)
            + "let centre = lo + hi\nif centre < 0\n" + set_code(*LOW_END, vdd) + 'echo "side low"\nelse\n'
            + set_code(*HIGH_END, vdd) + 'echo "side high"\nend\n'
            + search_control("end", None, vdd, COVER_STEPS, process, -SPAN, SPAN))


def cover(centre, end, resolution):
    """Trim reach from the centre code toward zero over the centre's own offset. An end that lies
    on the far side of the centre gives a negative reach, and so a cover below zero."""
    reach = centre - end if centre > 0 else end - centre
    return reach / max(abs(centre), resolution)
