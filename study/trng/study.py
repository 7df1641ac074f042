"""Random-bit latch study: release methods, offset, noise and the strength trim, on the kit's models."""
import argparse
import csv
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import bisection as bench  # noqa: E402

RESULTS = HERE / "results"

CORNERS = {
    "typ_1p20V_25C": ("tt", 1.2, 25),
    "slow_1p08V_125C": ("ss", 1.08, 125),
    "fast_1p32V_m40C": ("ff", 1.32, -40),
}
SAMPLES = 200
SEED_BASE = 1000

# Clock edge, injection and search settings of every transient
EDGE = 50e-12
RISE = 20e-12
PULSE = 2e-12
SEARCH_STEPS = 16
WINDOW = {"tt": 1.6e-9, "ss": 2.6e-9, "ff": 1.1e-9}

# Latch cores: both nodes equalized at the trip point, or both precharged to VDD.
LATCHES = {
    "equalize": """\
.subckt latch clk ta tb vdd vss
XCN clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u
XCP clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNA ta tb vss vss sg13_lv_nmos w={wn}u l={ln}u
XPA ta tb vdd vdd sg13_lv_pmos w={wp}u l={lp}u
XNB tb ta vss vss sg13_lv_nmos w={wn}u l={ln}u
XPB tb ta vdd vdd sg13_lv_pmos w={wp}u l={lp}u
XSN ta clkb tb vss sg13_lv_nmos w={ws}u l=0.13u
XSP ta clk tb vdd sg13_lv_pmos w={ws}u l=0.13u
.ends
""",
    "precharge": """\
.subckt latch clk ta tb vdd vss
XNA ta tb tail vss sg13_lv_nmos w={wn}u l={ln}u
XPA ta tb vdd vdd sg13_lv_pmos w={wp}u l={lp}u
XNB tb ta tail vss sg13_lv_nmos w={wn}u l={ln}u
XPB tb ta vdd vdd sg13_lv_pmos w={wp}u l={lp}u
XRA ta clk vdd vdd sg13_lv_pmos w={ws}u l=0.13u
XRB tb clk vdd vdd sg13_lv_pmos w={ws}u l=0.13u
XRE ta clk tb vdd sg13_lv_pmos w={ws}u l=0.13u
XT tail clk vss vss sg13_lv_nmos w={wt}u l=0.13u
.ends
""",
}
SIZES = {
    "equalize": {"wn": 1.0, "ln": 0.5, "wp": 2.0, "lp": 0.5, "ws": 2.0},
    "precharge": {"wn": 1.0, "ln": 0.5, "wp": 2.0, "lp": 0.5, "ws": 0.3, "wt": 2.0},
}


class StudyError(RuntimeError):
    pass


def header(corner, seed=None, title="random-bit latch"):
    process, vdd, temp = CORNERS[corner]
    section = f"mos_{process}_mismatch" if seed is not None else f"mos_{process}"
    lines = [f"* {title}", f".lib cornerMOSlv.lib {section}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".param vdd={vdd} q=0", f".temp {temp}"]
    return "\n".join(lines) + "\n"


def clock(vdd, period=None):
    if period is None:
        return f"VCLK clk 0 pwl(0 0 {EDGE} 0 {EDGE + RISE} {vdd})\n"
    return f"VCLK clk 0 pulse(0 {vdd} {EDGE} {RISE} {RISE} {period / 2 - RISE} {period})\n"


def injection(at=EDGE + RISE / 2, ac=False):
    """Equal and opposite charge q into TA and out of TB, in a pulse of PULSE."""
    shape = (f"pwl(0 0 {at} 0 {at + PULSE / 4} {{q/{PULSE * 0.75}}} "
             f"{at + PULSE * 3 / 4} {{q/{PULSE * 0.75}}} {at + PULSE} 0)")
    small = " ac 1" if ac else ""
    return f"IA 0 ta dc 0{small} {shape}\nIB tb 0 dc 0{small} {shape}\n"


def search(label, process, qmax):
    """Bisection on the injected charge; the decision is the sign of TA - TB at the window's end."""
    stop = EDGE + WINDOW[process]
    return f"""\
let lo = {-qmax}
let hi = {qmax}
repeat {SEARCH_STEPS}
  let mid = (lo + hi) / 2
  alterparam q = $&mid
  reset
  tran 2p {stop}
  let vd = v(ta)[length(time) - 1] - v(tb)[length(time) - 1]
  if vd > 0
    let hi = mid
  else
    let lo = mid
  end
end
echo "balance {label} $&lo $&hi"
"""


def deck_text(latch, corner, control, seed=None, extra=""):
    process, vdd, _ = CORNERS[corner]
    return (header(corner, seed) + LATCHES[latch].format(**SIZES[latch]) + "\n"
            + f"VDD vdd 0 {vdd}\n" + clock(vdd) + "X1 clk ta tb vdd 0 latch\n"
            + extra + ".control\nset num_threads=1\n" + control + ".endc\n.end\n")


def simulate(job):
    """Runs one deck in its own folder and returns the lines that it echoed."""
    name, text = job
    folder = Path(tempfile.mkdtemp(prefix=f"trng_{name}_"))
    try:
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
        (folder / "deck.sp").write_text(text)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=3600, env={**os.environ, "PDK": "ihp-sg13g2"})
        log = run.stdout + run.stderr
        if run.returncode != 0 or re.search(r"^Error|error:|out of interval", log, re.M):
            raise StudyError(f"{name}: ngspice failed:\n{log[-2000:]}")
        return name, log
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def run_all(jobs, workers):
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(simulate, jobs))


def echoed(log, key):
    """Values of the lines 'key label v1 v2 ...' as {label: [floats]}."""
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if parts and parts[0] == key:
            found[parts[1]] = [float(value) for value in parts[2:]]
    if not found:
        raise StudyError(f"no '{key}' line in the log")
    return found


def balance(log, label, qmax):
    lo, hi = echoed(log, "balance")[label]
    if lo <= -qmax * 0.999 or hi >= qmax * 0.999:
        raise StudyError(f"{label}: the balance lies outside +-{qmax} C")
    return (lo + hi) / 2


def capacitance(latch, corner):
    """Differential capacitance of a node in reset, 2 Im(i / (vTA - vTB)) / w at 1 GHz."""
    control = """\
op
ac lin 1 1e9 1e9
let yd = 1 / (v(ta) - v(tb))
let ceff = 2 * imag(yd) / (2 * pi * 1e9)
echo "capacitance node $&ceff"
"""
    return (f"cap_{latch}_{corner}", deck_text(latch, corner, control, extra=injection(ac=True)))


def kt_over_c(corner, ceff):
    """Sigma of the differential voltage left by a reset, sqrt(2 kT / C)."""
    return bench.kt_over_c(CORNERS[corner][2], ceff)


def qmax_for(ceff, volts):
    return volts * ceff / 2


def offset_job(latch, corner, seed, qmax):
    control = search("sample", CORNERS[corner][0], qmax)
    return (f"offset_{latch}_{corner}_{seed}",
            deck_text(latch, corner, control, seed=seed, extra=injection()))


def regeneration_job(latch, corner, ceff):
    """Resolution time and common-mode level for initial differences of 10 uV to 10 mV."""
    process, vdd, _ = CORNERS[corner]
    stop = EDGE + 2 * WINDOW[process]
    lines = []
    for volts in (1e-5, 1e-4, 1e-3, 1e-2):
        label = f"{volts:g}"
        lines += [f"alterparam q = {qmax_for(ceff, volts)}", "reset", f"tran 1p {stop}",
                  "let vd = v(ta) - v(tb)", "let vcm = (v(ta) + v(tb)) / 2",
                  f"meas tran release when v(clk)={vdd / 2} rise=1",
                  f"meas tran start when vd={0.1 * vdd} rise=1",
                  f"meas tran resolved when vd={vdd / 2} rise=1",
                  "meas tran cm_release find vcm at=release",
                  "meas tran cm_start find vcm at=start",
                  "meas tran cm_least min vcm from=release to=start",
                  f'echo "regeneration {label} $&release $&start $&resolved $&cm_release '
                  '$&cm_start $&cm_least"']
    return (f"regen_{latch}_{corner}",
            deck_text(latch, corner, "\n".join(lines) + "\n", extra=injection()))


def fit_regeneration(rows, vdd):
    """Least squares of resolution time against ln(vdd / 2 / v0): slope tau, intercept t0."""
    xs = [math.log(vdd / 2 / float(volts)) for volts in rows]
    ys = [values[2] - values[0] for values in rows.values()]
    mean_x, mean_y = statistics.fmean(xs), statistics.fmean(ys)
    tau = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
           / sum((x - mean_x) ** 2 for x in xs))
    return tau, mean_y - tau * mean_x


def energy_job(latch, corner, period):
    """Supply charge of the evaluate and reset halves of one clock period in steady state.

    A steady 0.2 uA into TA starts every decision, so that the nominal latch never stays balanced.
    """
    process, vdd, _ = CORNERS[corner]
    text = deck_text(latch, corner, f"""\
tran 2p {3 * period}
let isupply = -i(vdd)
meas tran evaluate integ isupply from={EDGE + period} to={EDGE + 1.5 * period}
meas tran reset integ isupply from={EDGE + 1.5 * period} to={EDGE + 2 * period}
echo "energy cycle $&evaluate $&reset"
""", extra="IA 0 ta dc 0.2u\n")
    text = text.replace(clock(vdd), clock(vdd, period))
    return (f"energy_{latch}_{corner}", text)


def write_csv(name, header_line, rows):
    RESULTS.mkdir(exist_ok=True)
    path = RESULTS / name
    with path.open("w", newline="") as handle:
        handle.write(f"# Generated by study/trng/study.py; {header_line}\n")
        writer = csv.writer(handle)
        for row in rows:
            writer.writerow(row)
    print(f"wrote {path.relative_to(HERE)}")


def capacitances(latches, workers):
    logs = run_all([capacitance(latch, corner) for latch in latches for corner in CORNERS], workers)
    return {(latch, corner): echoed(logs[f"cap_{latch}_{corner}"], "capacitance")["node"][0]
            for latch in latches for corner in CORNERS}


def compare(workers):
    """Item 1: both release methods at three corners."""
    latches = list(LATCHES)
    cap = capacitances(latches, workers)
    span = 0.1
    jobs = [offset_job(latch, corner, SEED_BASE + k, qmax_for(cap[latch, corner], span))
            for latch in latches for corner in CORNERS for k in range(SAMPLES)]
    jobs += [regeneration_job(latch, corner, cap[latch, corner])
             for latch in latches for corner in CORNERS]
    logs = run_all(jobs, workers)
    offsets, summary = [], []
    for latch in latches:
        for corner in CORNERS:
            ceff = cap[latch, corner]
            values = []
            for k in range(SAMPLES):
                q = balance(logs[f"offset_{latch}_{corner}_{SEED_BASE + k}"], "sample",
                            qmax_for(ceff, span))
                values.append(-2 * q / ceff)
                offsets.append([latch, corner, SEED_BASE + k, f"{values[-1] * 1e3:.4f}"])
            rows = echoed(logs[f"regen_{latch}_{corner}"], "regeneration")
            vdd = CORNERS[corner][1]
            tau, t0 = fit_regeneration(rows, vdd)
            first = rows["0.001"]
            summary.append([latch, corner, f"{ceff * 1e15:.2f}", f"{kt_over_c(corner, ceff) * 1e3:.3f}",
                            f"{statistics.fmean(values) * 1e3:.3f}", f"{statistics.stdev(values) * 1e3:.3f}",
                            f"{max(abs(v) for v in values) * 1e3:.3f}",
                            f"{first[3]:.3f}", f"{first[4]:.3f}", f"{first[5]:.3f}",
                            f"{tau * 1e12:.1f}", f"{t0 * 1e12:.1f}",
                            f"{(rows['1e-05'][2] - rows['1e-05'][0]) * 1e12:.0f}",
                            f"{(rows['0.001'][2] - rows['0.001'][0]) * 1e12:.0f}"])
    write_csv("offsets.csv", "offset of each sample (mV), the balance of an injected charge at release",
              [["latch", "corner", "seed", "offset_mV"]] + offsets)
    write_csv("compare.csv", "release methods without trim; common mode and times from a 1 mV start",
              [["latch", "corner", "node_fF", "ktc_sigma_mV", "offset_mean_mV", "offset_sigma_mV",
                "offset_largest_mV", "cm_release_V", "cm_start_V", "cm_least_V", "tau_ps", "t0_ps",
                "resolve_10uV_ps", "resolve_1mV_ps"]] + summary)


def energy(workers):
    """Item 1: supply energy of both latch cores over one 4 ns period at typ."""
    corner = "typ_1p20V_25C"
    vdd = CORNERS[corner][1]
    logs = run_all([energy_job(latch, corner, 4e-9) for latch in LATCHES], workers)
    rows = []
    for latch in LATCHES:
        evaluate, reset = echoed(logs[f"energy_{latch}_{corner}"], "energy")["cycle"]
        rows.append([latch, corner, "4", f"{evaluate * vdd * 1e15:.1f}", f"{reset * vdd * 1e15:.1f}",
                     f"{(evaluate + reset) * vdd * 1e15:.1f}"])
    write_csv("energy.csv", "supply energy of one 4 ns clock period, latch core only",
              [["latch", "corner", "period_ns", "evaluate_fJ", "reset_fJ", "bit_fJ"]] + rows)


STAGES = {"compare": compare, "energy": energy}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stages", nargs="+", choices=sorted(STAGES))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("study: PDK_ROOT is not set")
    for stage in args.stages:
        STAGES[stage](args.jobs)



# The trim of gsb_trng_1, on its hand-written CDL, with the trng bench's own deck and searches
CDL = HERE.parent.parent / "cells/gsb_trng_1/gsb_trng_1.cdl"
TABLE_STEPS = 16


def cell_netlist():
    """The CDL as ngspice reads it: the kit's devices are subcircuits."""
    return re.sub(r"^M", "XM", CDL.read_text(), flags=re.M)


def trim_job(name, corner, searches, seed=None):
    """One deck: the node capacitance, then a bisection for each (label, code, low, high)."""
    process, vdd, temp = CORNERS[corner]
    section = f"mos_{process}_mismatch" if seed is not None else f"mos_{process}"
    head = f".lib cornerMOSlv.lib {section}\n.temp {temp}\n"
    if seed is not None:
        head += f".option seed={seed}\n"
    control = bench.capacitance_control(vdd) + "".join(
        bench.search_control(label, code, vdd, TABLE_STEPS, process, low, high)
        for label, code, low, high in searches)
    return (name, bench.deck(head, cell_netlist(), vdd, control))


def trim_balances(log, searches):
    ceff = bench.read_capacitance(log)
    found = {}
    for label, _, low, high in searches:
        found.update(bench.read_balances(log, ceff, [label], low, high))
    return ceff, found


def coarse_searches():
    return [(f"c{c}", (c, 0), -bench.SPAN, bench.SPAN) for c in range(1 << bench.COARSE_BITS)]


def fine_searches(coarse=bench.CENTRE[0]):
    return [(f"f{f}", (coarse, f), -0.05, 0.05) for f in range(1 << bench.FINE_BITS)]


def chunks(items, size):
    return [items[k:k + size] for k in range(0, len(items), size)]


def trim(workers):
    """Item 2: balance at every coarse and fine code, nominal devices, three corners."""
    jobs, plan = [], {}
    for corner in CORNERS:
        for k, part in enumerate(chunks(coarse_searches() + fine_searches(), 8)):
            name = f"trim_{corner}_{k}"
            jobs.append(trim_job(name, corner, part))
            plan[name] = (corner, part)
    logs = run_all(jobs, workers)
    rows, noise, nodes, tables = [], [], [], {}
    for name, (corner, part) in plan.items():
        ceff, found = trim_balances(logs[name], part)
        tables.setdefault(corner, {"ceff": ceff}).update(found)
    for corner, found in tables.items():
        for kind, count in (("coarse", 1 << bench.COARSE_BITS), ("fine", 1 << bench.FINE_BITS)):
            for code in range(count):
                rows.append([corner, kind, code, f"{found[kind[0] + str(code)] * 1e3:.3f}"])
        sigma = bench.kt_over_c(CORNERS[corner][2], found["ceff"])
        noise.append([corner, f"{sigma * 1e3:.3f}"])
        nodes.append([corner, f"{found['ceff'] * 1e15:.2f}"])
    write_csv("steps.csv", "balance of gsb_trng_1 at every trim code, nominal devices; coarse at "
              f"fine 0, fine at coarse {bench.CENTRE[0]}", [["corner", "kind", "code", "balance_mV"]] + rows)
    write_csv("noise.csv", "kT/C noise of the latch nodes in reset, nominal devices",
              [["corner", "noise_sigma_mV"]] + noise)
    write_csv("nodes.csv", "differential capacitance of a latch node in reset, nominal devices",
              [["corner", "node_fF"]] + nodes)


STAGES["trim"] = trim



# Second noise estimate: transient runs with random sources
NOISE_CYCLES = 100
NOISE_PARTS = 3
NOISE_LEVELS = (-2, -1, 0, 1, 2)
NOISE_PERIOD = {"tt": 4e-9, "ss": 6e-9, "ff": 3e-9}
NOISE_SAMPLE = 5e-12
GAMMA = 1.0


def noise_job(latch, corner, ceff, tau, devices, seed, part):
    """A clocked run of NOISE_CYCLES decisions. Each release gets a Gaussian charge with the kT/C
    sigma (trrandom) plus a known level in kT/C sigmas that cycles through NOISE_LEVELS; with
    devices on, white currents of 4 kT GAMMA C / tau into each node stand for the channel noise
    of the regenerating pair (an assumption: GAMMA = 1 and the pair's conductance from tau)."""
    process, vdd, temp = CORNERS[corner]
    period = NOISE_PERIOD[process]
    kelvin = temp + 273.15
    sigma = kt_over_c(corner, ceff)
    charge = sigma * ceff / 2
    at = EDGE + RISE / 2
    peak = 1 / (PULSE * 0.75)
    levels = " ".join(f"{at - period / 4 + k * period} {NOISE_LEVELS[k % len(NOISE_LEVELS)]}"
                      for k in range(NOISE_CYCLES))
    extra = (f"VSHAPE shape 0 pulse(0 {peak} {at} {PULSE / 4} {PULSE / 4} {PULSE / 2} {period})\n"
             f"VR r 0 dc 0 trrandom(2 {period} {at - period / 2} 1 0)\n"
             f"VL level 0 pwl({levels})\n"
             f"BA 0 ta i = {charge} * (v(r) + v(level)) * v(shape)\n"
             f"BB tb 0 i = {charge} * (v(r) + v(level)) * v(shape)\n")
    if devices:
        psd = 4 * bench.BOLTZMANN * kelvin * GAMMA * ceff / tau
        rms = math.sqrt(psd / (2 * NOISE_SAMPLE))
        extra += (f"INA 0 ta dc 0 trnoise({rms} {NOISE_SAMPLE} 0 0)\n"
                  f"INB 0 tb dc 0 trnoise({rms} {NOISE_SAMPLE} 0 0)\n")
    stop = EDGE + NOISE_CYCLES * period
    lines = [f"set rndseed={seed}", f"tran {NOISE_SAMPLE} {stop}", "let vd = v(ta) - v(tb)"]
    lines += [f"meas tran decision{k} find vd at={EDGE + k * period + period / 2 - RISE}"
              for k in range(NOISE_CYCLES)]
    control = "\n".join(lines) + "\n"
    # Gear integration: the trapezoidal rule failed on a timestep with trnoise in the precharged latch.
    text = deck_text(latch, corner, control, extra=extra + ".option method=gear\n").replace(
        clock(vdd), clock(vdd, period))
    return (f"noise_{latch}_{corner}_{'devices' if devices else 'reset'}_{part}", text)


def decisions(log):
    found = {int(k): float(v) for k, v in re.findall(r"^decision(\d+)\s*=\s*(\S+)", log, re.M)}
    if sorted(found) != list(range(NOISE_CYCLES)):
        raise StudyError(f"{NOISE_CYCLES - len(found)} decisions missing from the log")
    return [found[k] for k in range(NOISE_CYCLES)]


def probit_fit(counts):
    """Maximum-likelihood mean and sigma of a Gaussian threshold, from {level: (wins, runs)}."""
    def loglike(mean, sigma):
        total = 0.0
        for level, (wins, runs) in counts.items():
            p = 0.5 * (1 + math.erf((level - mean) / (sigma * math.sqrt(2))))
            p = min(max(p, 1e-12), 1 - 1e-12)
            total += wins * math.log(p) + (runs - wins) * math.log(1 - p)
        return total
    best = max((loglike(m / 50, s / 50), m / 50, s / 50) for m in range(-150, 151) for s in range(10, 301, 2))
    return best[1], best[2]


def read_results(name):
    with (RESULTS / name).open() as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def run_each(jobs, workers):
    """Like run_all, but a run that fails gives its error in place of its log."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(simulate, (name, text)) for name, text in jobs}
        results = {}
        for name, future in futures.items():
            try:
                results[name] = future.result()[1]
            except StudyError as error:
                results[name] = error
        return results


def noise(workers):
    """Item 1, second estimate: the sigma at the decision from the share of wins at each level."""
    compare_rows = {(row["latch"], row["corner"]): row for row in read_results("compare.csv")}
    runs = [(latch, corner, True) for latch in LATCHES for corner in CORNERS]
    runs += [(latch, "typ_1p20V_25C", False) for latch in LATCHES]
    jobs, plan = [], {}
    for k, (latch, corner, devices) in enumerate(runs):
        row = compare_rows[latch, corner]
        for part in range(NOISE_PARTS):
            job = noise_job(latch, corner, float(row["node_fF"]) * 1e-15, float(row["tau_ps"]) * 1e-12,
                            devices, SEED_BASE + NOISE_PARTS * k + part, part)
            jobs.append(job)
            plan.setdefault((latch, corner, devices), []).append(job[0])
    logs = run_each(jobs, workers)
    rows = []
    for (latch, corner, devices), names in plan.items():
        ktc = float(compare_rows[latch, corner]["ktc_sigma_mV"])
        counts = {level: [0, 0] for level in NOISE_LEVELS}
        failed = []
        for name in names:
            if isinstance(logs[name], StudyError):
                failed.append(name)
                continue
            for k, value in enumerate(decisions(logs[name])):
                if abs(value) < 0.5 * CORNERS[corner][1]:
                    raise StudyError(f"{name}: decision {k} had not resolved ({value} V)")
                level = NOISE_LEVELS[k % len(NOISE_LEVELS)]
                counts[level][0] += value > 0
                counts[level][1] += 1
        sources = "reset and pair" if devices else "reset only"
        runs_done = sum(count[1] for count in counts.values())
        if runs_done == 0:
            rows.append([latch, corner, sources, f"{ktc:.3f}", "", "", "", "",
                         f"all {len(names)} runs stopped with an ngspice error"])
            continue
        mean, sigma = probit_fit(counts)
        rows.append([latch, corner, sources, f"{ktc:.3f}", f"{sigma:.2f}", f"{sigma * ktc:.3f}",
                     f"{-mean * ktc:.3f}", " ".join(f"{wins}/{total}" for wins, total in counts.values()),
                     f"{len(failed)} of {len(names)} runs stopped with an ngspice error" if failed else ""])
    write_csv("noise_transient.csv", f"runs of {NOISE_CYCLES} decisions; wins of TA at levels "
              f"{NOISE_LEVELS} kT/C sigmas; sigma and offset fitted by maximum likelihood",
              [["latch", "corner", "sources", "ktc_sigma_mV", "sigma_over_ktc", "sigma_mV", "offset_mV",
                "wins", "failed"]] + rows)


STAGES["noise"] = noise


COVER_SAMPLES = 200
OVERLAP_SAMPLES = 10


def samples(workers):
    """Item 2 with mismatch: cover over 200 samples and the fine range over the largest coarse step
    over 10 samples, at each corner."""
    jobs, plan = [], {}
    for corner in CORNERS:
        process, vdd, temp = CORNERS[corner]
        head = f".lib cornerMOSlv.lib mos_{process}_mismatch\n.temp {temp}\n"
        for k in range(COVER_SAMPLES):
            seed = SEED_BASE + k
            control = bench.capacitance_control(vdd) + bench.cover_control(vdd, process)
            name = f"cover_{corner}_{seed}"
            jobs.append((name, bench.deck(head + f".option seed={seed}\n", cell_netlist(), vdd, control)))
            plan[name] = ("cover", corner, seed, None)
        for k in range(OVERLAP_SAMPLES):
            seed = SEED_BASE + k
            searches = coarse_searches() + [(f"c{c}f{f}", (c, f), -bench.SPAN, bench.SPAN)
                                            for c in bench.FINE_COARSE for f in (0, (1 << bench.FINE_BITS) - 1)]
            name = f"overlap_{corner}_{seed}"
            jobs.append(trim_job(name, corner, searches, seed))
            plan[name] = ("overlap", corner, seed, searches)
    logs = run_all(jobs, workers)
    cover_rows, overlap_rows = [], []
    for name, (kind, corner, seed, searches) in plan.items():
        if kind == "cover":
            log = logs[name]
            ceff = bench.read_capacitance(log)
            found = bench.read_balances(log, ceff, ["centre", "end"], -bench.SPAN, bench.SPAN)
            figure = bench.cover(found["centre"], found["end"], 2 * bench.SPAN / 2 ** bench.COVER_STEPS)
            cover_rows.append([corner, seed, f"{found['centre'] * 1e3:.3f}", f"{figure:.3f}"])
        else:
            _, found = trim_balances(logs[name], searches)
            coarse = [found[f"c{c}"] for c in range(1 << bench.COARSE_BITS)]
            step = max(abs(b - a) for a, b in zip(coarse, coarse[1:]))
            top = (1 << bench.FINE_BITS) - 1
            span = min(abs(found[f"c{c}f{top}"] - found[f"c{c}f0"]) for c in bench.FINE_COARSE)
            overlap_rows.append([corner, seed, f"{step * 1e3:.3f}", f"{span * 1e3:.3f}", f"{span / step:.3f}",
                                 f"{coarse[0] * 1e3:.3f}", f"{coarse[-1] * 1e3:.3f}"])
    write_csv("cover.csv", "offset at the centre code and cover of each sample, gsb_trng_1 with mismatch",
              [["corner", "seed", "offset_mV", "cover"]] + cover_rows)
    write_csv("overlap.csv", "largest coarse step and least fine range (at coarse codes "
              f"{' '.join(map(str, bench.FINE_COARSE))}) of each sample with mismatch, and their ratio", [["corner", "seed", "coarse_step_mV", "fine_range_mV", "overlap",
                                 "coarse_0_mV", f"coarse_{(1 << bench.COARSE_BITS) - 1}_mV"]] + overlap_rows)


STAGES["samples"] = samples


SUPPLY_DIP = 0.01


SUPPLY_PERIOD = 4e-9


def supply_energy_job(name, netlist):
    """One 4 ns period at typ and the centre code, with a steady 0.2 uA into TA that starts every
    decision: the supply charge while CLK is high (evaluate) and while it is low (reset)."""
    process, vdd, temp = CORNERS["typ_1p20V_25C"]
    head = f".lib cornerMOSlv.lib mos_{process}\n.temp {temp}\n"
    period = SUPPLY_PERIOD
    control = bench.set_code(*bench.CENTRE, vdd) + f"""\
tran 10p {3 * period}
let isupply = -i(vdd)
meas tran evaluate integ isupply from={EDGE + period} to={EDGE + 1.5 * period}
meas tran reset integ isupply from={EDGE + 1.5 * period} to={EDGE + 2 * period}
meas tran peak max isupply from={EDGE + period} to={EDGE + 2 * period}
echo "energy cycle $&evaluate $&reset $&peak"
"""
    text = bench.deck(head, netlist, vdd, control)
    text = replace_once(text, f"VCLK clk 0 pwl(0 0 {EDGE} 0 {EDGE + RISE} {vdd})", clock(vdd, period))
    text = replace_once(text, "VCHARGE charge 0 0", "VCHARGE charge 0 0\nIKICK 0 xdut.ta dc 0.2u")
    return (name, text)


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise StudyError(f"the deck holds {text.count(old)} copies of '{old}', not one")
    return text.replace(old, new)


def supply(workers):
    """Item 4: energy and charge of one decision of gsb_trng_1, and its balance under a supply dip."""
    corner = "typ_1p20V_25C"
    process, vdd, temp = CORNERS[corner]
    head = f".lib cornerMOSlv.lib mos_{process}\n.temp {temp}\n"
    codes = {"centre": bench.CENTRE, "low": bench.LOW_END, "high": bench.HIGH_END}
    jobs = [supply_energy_job("supply_energy", cell_netlist())]
    for dip in (0.0, SUPPLY_DIP):
        control = bench.capacitance_control(vdd) + "".join(
            bench.search_control(label, code, vdd, TABLE_STEPS, process, -bench.SPAN, bench.SPAN)
            for label, code in codes.items())
        text = bench.deck(head, cell_netlist(), vdd, control)
        # The supply steps down by the dip at the clock edge.
        text = text.replace(f"VDD vdd 0 {vdd}",
                            f"VDD vdd 0 pwl(0 {vdd} {EDGE} {vdd} {EDGE + RISE} {vdd - dip})")
        jobs.append((f"supply_dip_{dip * 1e3:.0f}mV", text))
    logs = run_all(jobs, workers)
    evaluate, reset, peak = echoed(logs["supply_energy"], "energy")["cycle"]
    rows = [["energy_evaluate_fJ", f"{evaluate * vdd * 1e15:.1f}"], ["energy_reset_fJ", f"{reset * vdd * 1e15:.1f}"],
            ["charge_evaluate_fC", f"{evaluate * 1e15:.1f}"], ["peak_current_uA", f"{peak * 1e6:.1f}"]]
    shifts = {}
    for dip in (0.0, SUPPLY_DIP):
        log = logs[f"supply_dip_{dip * 1e3:.0f}mV"]
        ceff = bench.read_capacitance(log)
        shifts[dip] = bench.read_balances(log, ceff, list(codes), -bench.SPAN, bench.SPAN)
    for label in codes:
        rows.append([f"dip_shift_{label}_mV",
                     f"{(shifts[SUPPLY_DIP][label] - shifts[0.0][label]) * 1e3:.4f}"])
    write_csv("supply.csv", f"gsb_trng_1 at {corner}: one 4 ns period with a 0.2 uA start toward TA, and the "
              f"balance shift under a {SUPPLY_DIP * 1e3:g} mV supply dip at the clock edge",
              [["figure", "value"]] + rows)


STAGES["supply"] = supply


# One trim leg on each side of both latch cores, switched from side B to side A
LEG_LATCHES = {
    "precharge": LATCHES["precharge"].replace(
        "XNA ta tb tail vss", "XNA ta tb sa vss").replace("XNB tb ta tail vss", "XNB tb ta sb vss").replace(
        "XT tail clk vss vss sg13_lv_nmos w={wt}u l=0.13u\n",
        "XTA sa clk ma vss sg13_lv_nmos w={wt}u l=0.13u\nXTB sb clk mb vss sg13_lv_nmos w={wt}u l=0.13u\n"
        "XFA ma vdd vss vss sg13_lv_nmos w=2u l=0.13u\nXFB mb vdd vss vss sg13_lv_nmos w=2u l=0.13u\n"
        "XLA ma vdd ya vss sg13_lv_nmos w=0.15u l={leg}u\nXSA ya {gatea} vss vss sg13_lv_nmos w=0.15u l=0.13u\n"
        "XLB mb vdd yb vss sg13_lv_nmos w=0.15u l={leg}u\nXSB yb {gateb} vss vss sg13_lv_nmos w=0.15u l=0.13u\n"),
    "equalize": LATCHES["equalize"].replace(
        "XNA ta tb vss vss", "XNA ta tb ga vss").replace("XNB tb ta vss vss", "XNB tb ta gb vss").replace(
        ".ends\n",
        "XFA ga vdd vss vss sg13_lv_nmos w=1u l=0.13u\nXFB gb vdd vss vss sg13_lv_nmos w=1u l=0.13u\n"
        "XLA ga vdd ya vss sg13_lv_nmos w=0.15u l={leg}u\nXSA ya {gatea} vss vss sg13_lv_nmos w=0.15u l=0.13u\n"
        "XLB gb vdd yb vss sg13_lv_nmos w=0.15u l={leg}u\nXSB yb {gateb} vss vss sg13_lv_nmos w=0.15u l=0.13u\n"
        ".ends\n"),
}
LEG_LENGTHS = (0.13, 0.5, 1, 5, 10)


def legs(workers):
    """Item 2, exploration: how a leg's length sets its step on each latch, nominal devices."""
    jobs, plan = [], {}
    for latch, template in LEG_LATCHES.items():
        sizes = {**SIZES[latch], "wt": 4.0} if latch == "precharge" else SIZES[latch]
        for corner in CORNERS:
            for length in LEG_LENGTHS:
                for side, gates in (("a", ("vdd", "vss")), ("b", ("vss", "vdd"))):
                    core = template.format(**sizes, leg=length, gatea=gates[0], gateb=gates[1])
                    name, text = offset_job(latch, corner, 0, qmax_for(25e-15, 0.2))
                    text = text.replace(LATCHES[latch].format(**SIZES[latch]), core)
                    text = text.replace(f"mos_{CORNERS[corner][0]}_mismatch", f"mos_{CORNERS[corner][0]}")
                    text = text.replace(".option seed=0\n", "")
                    name = f"leg_{latch}_{corner}_{length}_{side}"
                    jobs.append((name, text))
                    plan[name] = (latch, corner, length, side)
    logs = run_all(jobs, workers)
    found = {key: balance(logs[name], "sample", qmax_for(25e-15, 0.2)) for name, key in plan.items()}
    rows = []
    for latch in LEG_LATCHES:
        for corner in CORNERS:
            for length in LEG_LENGTHS:
                # Charge at the turning point for the leg on side A less that for side B, in fC
                step = found[latch, corner, length, "a"] - found[latch, corner, length, "b"]
                rows.append([latch, corner, length, f"{step * 1e18:.2f}"])
    write_csv("legs.csv", "charge (aC) that balances one 0.15 um leg moved from side B to side A "
              "with nominal devices", [["latch", "corner", "leg_length_um", "step_aC"]] + rows)


STAGES["legs"] = legs


def offsets(workers):
    """Each typ sample's own offset for the loop: its centre balance less the nominal one."""
    nominal = {(row["corner"], row["kind"], int(row["code"])): float(row["balance_mV"])
               for row in read_results("steps.csv")}
    centre = nominal["typ_1p20V_25C", "coarse", bench.CENTRE[0]]
    rows = [[f"{float(row['offset_mV']) - centre:.3f}"] for row in read_results("cover.csv")
            if row["corner"] == "typ_1p20V_25C"]
    if len(rows) != COVER_SAMPLES:
        raise StudyError(f"cover.csv holds {len(rows)} typ samples, not {COVER_SAMPLES}")
    write_csv("offsets_typ.csv", "own offset of each typ sample (centre balance less the nominal one)",
              [["offset_mV"]] + rows)


STAGES["offsets"] = offsets


MEMORY_RESETS = (2e-9, 5e-9, 10e-9, 12.5e-9, 20e-9)
MEMORY_EVALUATE = 2e-9
MEMORY_FORCE = 0.1
MEMORY_FORCE_AT = EDGE + RISE + 40e-12


def memory_job(corner, history, reset):
    """Balance at the centre code at a second edge, after a first decision forced toward TA or TB
    and a reset of the given length."""
    process, vdd, temp = CORNERS[corner]
    head = f".lib cornerMOSlv.lib mos_{process}\n.temp {temp}\n"
    second = EDGE + MEMORY_EVALUATE + reset
    stop = second + bench.WINDOW[process]
    first = EDGE + MEMORY_EVALUATE - RISE
    control = bench.capacitance_control(vdd) + bench.search_control(
        "second", bench.CENTRE, vdd, TABLE_STEPS, process, -bench.SPAN, bench.SPAN)
    # The first decision, from one more run
    control += (f"alter VCHARGE dc = 0\ntran {bench.STEP} {EDGE + bench.WINDOW[process]}\n"
                f"meas tran first find v(xdut.ta) at={first}\n" + 'echo "first level $&first"\n')
    control = control.replace(f"tran {bench.STEP} {EDGE + bench.WINDOW[process]}", f"tran {bench.STEP} {stop}")
    text = bench.deck(head, cell_netlist(), vdd, control)
    at = EDGE + RISE / 2
    text = text.replace(f"VCLK clk 0 pwl(0 0 {EDGE} 0 {EDGE + RISE} {vdd})",
                        f"VCLK clk 0 pwl(0 0 {EDGE} 0 {EDGE + RISE} {vdd} {EDGE + MEMORY_EVALUATE} {vdd} "
                        f"{EDGE + MEMORY_EVALUATE + RISE} 0 {second} 0 {second + RISE} {vdd})")
    text = text.replace(f"pwl(0 0 {at} 0 ", f"pwl(0 0 {second + RISE / 2} 0 ").replace(
        f"{at + PULSE / 4} ", f"{second + RISE / 2 + PULSE / 4} ").replace(
        f"{at + PULSE * 3 / 4} ", f"{second + RISE / 2 + PULSE * 3 / 4} ").replace(
        f"{at + PULSE} 0)", f"{second + RISE / 2 + PULSE} 0)")
    # The first decision is forced by a difference of MEMORY_FORCE once the equalizer is open.
    sign = 1 if history == "ta" else -1
    force = sign * MEMORY_FORCE * 26e-15 / 2 / (PULSE * 0.75)
    start = MEMORY_FORCE_AT
    shape = (f"pwl(0 0 {start} 0 {start + PULSE / 4} {force} {start + PULSE * 3 / 4} {force} "
             f"{start + PULSE} 0)")
    text = text.replace("VCHARGE charge 0 0", f"VCHARGE charge 0 0\nIFA 0 xdut.ta {shape}\nIFB xdut.tb 0 {shape}")
    return (f"memory_{corner}_{history}_{reset * 1e9:g}ns", text)


def memory(workers):
    """Balance after a previous decision of each sign, against the reset time."""
    plan = {(corner, history, reset): memory_job(corner, history, reset)
            for corner in CORNERS for history in ("ta", "tb") for reset in MEMORY_RESETS}
    logs = run_all(list(plan.values()), workers)
    rows = []
    for corner in CORNERS:
        for reset in MEMORY_RESETS:
            found = {}
            for history in ("ta", "tb"):
                log = logs[plan[corner, history, reset][0]]
                level = echoed(log, "first")["level"][0]
                if (level > CORNERS[corner][1] / 2) != (history == "ta"):
                    raise StudyError(f"{corner}: the first decision was not forced toward {history}")
                ceff = bench.read_capacitance(log)
                found[history] = bench.read_balances(log, ceff, ["second"], -bench.SPAN, bench.SPAN)["second"]
            noise = kt_over_c(corner, ceff) * 1e3
            shift = (found["ta"] - found["tb"]) * 1e3
            rows.append([corner, f"{reset * 1e9:g}", f"{found['ta'] * 1e3:.3f}", f"{found['tb'] * 1e3:.3f}",
                         f"{shift:.3f}", f"{shift / noise:.3f}"])
    write_csv("memory.csv", "balance at the centre code after a decision toward TA and toward TB, "
              f"{MEMORY_EVALUATE * 1e9:g} ns of evaluation, nominal devices; the noise sigma from the run's own "
              "node capacitance",
              [["corner", "reset_ns", "after_ta_mV", "after_tb_mV", "difference_mV", "difference_over_noise"]]
              + rows)


STAGES["memory"] = memory


RESOLUTION_STARTS = (3e-5, 1e-4, 3e-4, 1e-3)
# A start ten times below the fit's least, timed to check the fit's slope
RESOLUTION_CHECK = 3e-6
TURNING_SPAN = 5e-3
TURNING_STEPS = 17


def opening_control(vdd):
    """Moves the injection to the equalizer's opening, when CLKN falls through half the supply, as
    the trng bench does."""
    peak = 1 / (PULSE * 0.75)
    return (f"tran 0.1p {EDGE + RISE + 300e-12}\n"
            f"meas tran opens when v(xdut.clkn)={vdd / 2} fall=1\n"
            'echo "opening $&opens"\n'
            f"let pulsetop = opens + {PULSE / 4}\nlet pulsefall = opens + {PULSE * 3 / 4}\n"
            f"let pulseend = opens + {PULSE}\n"
            f"alter @VSHAPE[pwl] = [ 0 0 $&opens 0 $&pulsetop {peak} $&pulsefall {peak} $&pulseend 0 ]\n"
            "destroy\n")


def resolution_job(name, corner, netlist):
    """The node capacitance and the centre code's turning point, then for each start above the
    turning point the times from the clock's midpoint until TA - TB reaches VDD / 2 and until Q
    rises through VDD / 2. Every start is injected as the equalizer opens."""
    process, vdd, temp = CORNERS[corner]
    stop = EDGE + 4 * bench.WINDOW[process]
    # Q starts low, so that each win of TA raises it.
    head = f".lib cornerMOSlv.lib mos_{process}\n.temp {temp}\n.ic v(xdut.qn)={vdd} v(xdut.qi)=0\n"
    # The search and the timed runs share the step and the stop, so that the starts are taken from
    # the turning point that the timed runs see.
    lines = [bench.capacitance_control(vdd), bench.set_code(*bench.CENTRE, vdd), opening_control(vdd),
             bench.search_control("turning", None, vdd, TURNING_STEPS, process, -TURNING_SPAN, TURNING_SPAN,
                                  step="2p", stop=stop)]
    for volts in RESOLUTION_STARTS + (RESOLUTION_CHECK,):
        lines += [f"let mid = anchor + {volts} * ceff / 2", "alter VCHARGE dc = $&mid",
                  f"tran 2p {stop}", "let vd = abs(v(xdut.ta) - v(xdut.tb))",
                  f"meas tran release when v(clk)={vdd / 2} rise=1",
                  f"meas tran settled when v(q)={vdd / 2} rise=1",
                  f"meas tran resolved when vd={vdd / 2} rise=1",
                  f'echo "regeneration {volts:g} $&release $&settled $&resolved"', "destroy"]
    return (name, bench.deck(head, netlist, vdd, "\n".join(lines) + "\n"))


RESOLUTION_SHARES = (0.5, 1e-3, 1e-6, 1e-9)


def resolution_times(found, vdd, sigma):
    """tau, t0 and the time that each share of RESOLUTION_SHARES exceeds, from the fit."""
    tau, t0 = fit_regeneration(found, vdd)
    # P(t > T) = sqrt(2 / pi) (vdd / 2) / sigma exp(-(T - t0) / tau) for a start drawn from N(0, sigma)
    scale = math.sqrt(2 / math.pi) * (vdd / 2) / sigma
    return tau, t0, [t0 + tau * math.log(scale / p) for p in RESOLUTION_SHARES]


def resolution_row(corner, log):
    """Node capacitance, kT/C sigma, balance, the fit and its quantiles for TA - TB, the time for
    one decision in a million until Q rises, and the check start's time as simulated and as fitted."""
    vdd, temp = CORNERS[corner][1:]
    ceff = bench.read_capacitance(log)
    sigma = bench.kt_over_c(temp, ceff)
    balance = bench.read_balances(log, ceff, ["turning"], -TURNING_SPAN, TURNING_SPAN)["turning"]
    found = echoed(log, "regeneration")
    if set(found) != {f"{volts:g}" for volts in RESOLUTION_STARTS + (RESOLUTION_CHECK,)}:
        raise StudyError(f"{corner}: the log times starts {sorted(found)}")
    check_release, _, check_resolved = found.pop(f"{RESOLUTION_CHECK:g}")
    tau, t0, times = resolution_times(found, vdd, sigma)
    _, _, q_times = resolution_times({start: [release, 0, settled] for start, (release, settled, _)
                                      in found.items()}, vdd, sigma)
    return ([corner, f"{ceff * 1e15:.2f}", f"{sigma * 1e3:.3f}", f"{balance * 1e3:.3f}", f"{tau * 1e12:.1f}",
             f"{t0 * 1e12:.1f}"] + [f"{t * 1e9:.2f}" for t in times]
            + [f"{q_times[2] * 1e9:.2f}", f"{(check_resolved - check_release) * 1e9:.3f}",
               f"{(t0 + tau * math.log(vdd / 2 / RESOLUTION_CHECK)) * 1e9:.3f}"])


RESOLUTION_COLUMNS = ["corner", "node_fF", "noise_sigma_mV", "balance_mV", "tau_ps", "t0_ps", "median_ns",
                      "p1e-3_ns", "p1e-6_ns", "p1e-9_ns", "q_p1e-6_ns", "start_3uV_ns",
                      "fitted_3uV_ns"]
RESOLUTION_NOTE = ("at the centre code: time from the clock's midpoint until TA - TB reaches VDD/2, for starts "
                   "above the code's turning point injected as the equalizer opens; quantiles for a start drawn "
                   "from the node's own kT/C noise, and the time until Q rises for one in a million")


def resolution(workers):
    """Item 1 for gsb_trng_1: resolution time at the centre code against the start difference, and
    its distribution with a start drawn from the kT/C noise (the quantile of P is the time that a
    start of |v| < (VDD / 2) exp(-(t - t0) / tau) needs)."""
    jobs = [resolution_job(f"resolution_{corner}", corner, cell_netlist()) for corner in CORNERS]
    logs = run_all(jobs, workers)
    rows = [resolution_row(corner, logs[f"resolution_{corner}"]) for corner in CORNERS]
    write_csv("resolution.csv", f"gsb_trng_1 from its CDL {RESOLUTION_NOTE}", [RESOLUTION_COLUMNS] + rows)


STAGES["resolution"] = resolution


# The drawn cell, from the netlist that signoff extracts, with the same decks as the schematic
EXTRACTED = HERE.parent.parent / "build/extracted/gsb_trng_1.spice"
DRAWN_LOW = 10e-9
DRAWN_HIGH = 5e-9
DRAWN_EDGE = 50e-12
DRAWN_CYCLES = 8
DRAWN_DROPPED = 2
DRAWN_IDLE = 20e-9      # each idle state after the cycles, averaged over its second half
DRAWN_KICK = 0.2e-6
DRAWN_KICK_SPAN = (-0.5e-9, 1e-9)   # the kick about each rising edge
DRAWN_CODES = {"centre": bench.CENTRE, "all_low": bench.HIGH_END, "all_high": bench.LOW_END}


def subckt_ports(text, source):
    found = re.findall(r"^\.subckt\s+gsb_trng_1\s+(.+)$", text, re.M | re.I)
    if len(found) != 1:
        raise StudyError(f"{source} holds {len(found)} subcircuits gsb_trng_1, not one")
    return found[0].lower().split()


def extracted_netlist():
    """The extracted cell; the decks connect it by the CDL's port order and reach TA and TB by name."""
    if not EXTRACTED.is_file():
        raise StudyError(f"{EXTRACTED} is missing: run signoff extract signoff/gusset.toml gsb_trng_1")
    text = EXTRACTED.read_text()
    if subckt_ports(text, EXTRACTED) != subckt_ports(CDL.read_text(), CDL):
        raise StudyError(f"{EXTRACTED} does not have the ports of {CDL} in their order")
    terminals = {word.lower() for line in text.splitlines() if line[:1] in "XxMm" for word in line.split()[1:5]}
    missing = {"ta", "tb"} - terminals
    if missing:
        raise StudyError(f"{EXTRACTED} has no device on {', '.join(sorted(missing))}")
    return text


def picoseconds(time):
    return f"{round(time * 1e12)}p"


def clocked_job(name, netlist, code, alternate=False):
    """DRAWN_CYCLES cycles at typ, each DRAWN_LOW with CLK low and then DRAWN_HIGH with CLK high,
    edges of DRAWN_EDGE timed by their midpoints. One more low phase follows, then CLK stays high and
    then low for DRAWN_IDLE each. A kick of DRAWN_KICK into TA about each rising edge starts the
    decision, in one sign or in alternating signs."""
    process, vdd, temp = CORNERS["typ_1p20V_25C"]
    period = DRAWN_LOW + DRAWN_HIGH
    rises = [k * period + DRAWN_LOW for k in range(DRAWN_CYCLES + 1)]
    falls = [(k + 1) * period for k in range(DRAWN_CYCLES)] + [rises[-1] + DRAWN_IDLE]
    stop = falls[-1] + DRAWN_IDLE
    clock_points, kick_points = ["0 0"], ["0 0"]
    for k, (rise, fall) in enumerate(zip(rises, falls)):
        clock_points += [f"{picoseconds(rise - DRAWN_EDGE / 2)} 0", f"{picoseconds(rise + DRAWN_EDGE / 2)} {vdd}",
                         f"{picoseconds(fall - DRAWN_EDGE / 2)} {vdd}", f"{picoseconds(fall + DRAWN_EDGE / 2)} 0"]
        kick = -DRAWN_KICK if alternate and k % 2 else DRAWN_KICK
        on, off = (rise + offset for offset in DRAWN_KICK_SPAN)
        kick_points += [f"{picoseconds(on - 100e-12)} 0", f"{picoseconds(on)} {kick}",
                        f"{picoseconds(off)} {kick}", f"{picoseconds(off + 100e-12)} 0"]
    lines = [bench.set_code(*code, vdd) + f"tran 10p {picoseconds(stop)}", "let isupply = -i(vdd)"]
    for k in range(DRAWN_DROPPED, DRAWN_CYCLES):
        start, rise = k * period, rises[k]
        lines += [f"meas tran low{k} integ isupply from={picoseconds(start)} to={picoseconds(rise)}",
                  f"meas tran high{k} integ isupply from={picoseconds(rise)} to={picoseconds(start + period)}",
                  f"meas tran q{k} find v(q) at={picoseconds(start + period - DRAWN_EDGE)}",
                  f'echo "cycle {k} $&low{k} $&high{k} $&q{k}"']
    held_high = (rises[-1] + DRAWN_IDLE / 2, falls[-1] - DRAWN_EDGE)
    held_low = (falls[-1] + DRAWN_IDLE / 2, stop)
    lines += [f"meas tran idle_high avg isupply from={picoseconds(held_high[0])} to={picoseconds(held_high[1])}",
              f"meas tran idle_low avg isupply from={picoseconds(held_low[0])} to={picoseconds(held_low[1])}",
              'echo "idle states $&idle_low $&idle_high"']
    head = f".lib cornerMOSlv.lib mos_{process}\n.temp {temp}\n"
    text = bench.deck(head, netlist, vdd, "\n".join(lines) + "\n")
    text = replace_once(text, f"VCLK clk 0 pwl(0 0 {EDGE} 0 {EDGE + RISE} {vdd})",
                        f"VCLK clk 0 pwl({' '.join(clock_points)})")
    return (name, replace_once(text, "VCHARGE charge 0 0",
                               f"VCHARGE charge 0 0\nIKICK 0 xdut.ta pwl({' '.join(kick_points)})"))


def clocked_row(log, vdd):
    """Mean energies of the kept cycles, their spread, the decisions and the idle currents."""
    cycles = echoed(log, "cycle")
    if sorted(map(int, cycles)) != list(range(DRAWN_DROPPED, DRAWN_CYCLES)):
        raise StudyError(f"the log holds cycles {sorted(cycles)}, not {DRAWN_DROPPED} to {DRAWN_CYCLES - 1}")
    for k, (_, _, q) in cycles.items():
        if 0.1 * vdd < q < 0.9 * vdd:
            raise StudyError(f"cycle {k}: Q is {q} V at the end of the high phase")
    low = statistics.fmean(values[0] for values in cycles.values()) * vdd
    high = statistics.fmean(values[1] for values in cycles.values()) * vdd
    bits = [(values[0] + values[1]) * vdd for values in cycles.values()]
    wins = sum(values[2] > vdd / 2 for values in cycles.values())
    idle_low, idle_high = echoed(log, "idle")["states"]
    return low, high, max(bits) - min(bits), wins, len(cycles), idle_low, idle_high


def drawn(workers):
    """The drawn cell: energy a bit at the proposed clock at typ, beside the supply stage's estimate
    for it, and resolution time at the three corners beside the schematic's."""
    netlists = {"drawn": extracted_netlist(), "schematic": cell_netlist()}
    clocked = [("drawn", label, False) for label in DRAWN_CODES] + [("drawn", "centre", True),
                                                                    ("schematic", "centre", False)]
    jobs = [clocked_job(f"clocked_{netlist}_{label}{'_alternate' if alternate else ''}", netlists[netlist],
                        DRAWN_CODES[label], alternate) for netlist, label, alternate in clocked]
    jobs += [resolution_job(f"resolution_{corner}", corner, netlists["drawn"]) for corner in CORNERS]
    jobs += [supply_energy_job(f"estimate_{netlist}", netlists[netlist]) for netlist in ("drawn", "schematic")]
    logs = run_all(jobs, workers)

    corner = "typ_1p20V_25C"
    vdd = CORNERS[corner][1]
    period = DRAWN_LOW + DRAWN_HIGH
    rate = 1 / period
    rows, measured = [], {}
    for (netlist, label, alternate), (name, _) in zip(clocked, jobs):
        low, high, spread, wins, kept, idle_low, idle_high = clocked_row(logs[name], vdd)
        measured[netlist, label, alternate] = (low + high, idle_low, idle_high)
        coarse, fine = DRAWN_CODES[label]
        rows.append([netlist, "alternating" if alternate else "clocked", label, coarse, fine,
                     f"{low * 1e15:.1f}", f"{high * 1e15:.1f}", f"{(low + high) * 1e15:.1f}",
                     f"{spread * 1e15:.2f}", f"{rate * 1e-6:.1f}", f"{(low + high) * rate * 1e6:.2f}",
                     f"{idle_low * 1e6:.2f}", f"{idle_high * 1e9:.2f}", f"{wins} of {kept}", ""])
    half = SUPPLY_PERIOD / 2
    for netlist in ("drawn", "schematic"):
        evaluate, reset, _ = echoed(logs[f"estimate_{netlist}"], "energy")["cycle"]
        bit, idle_low, idle_high = measured[netlist, "centre", False]
        estimates = {
            # The README's estimate: the supply stage's 2 ns reset scaled linearly to DRAWN_LOW
            "estimate_linear": (reset * vdd * DRAWN_LOW / half, evaluate * vdd),
            # Its 2 ns of each phase, then the held currents of the clocked run for the rest
            "estimate_settled": (reset * vdd + idle_low * vdd * (DRAWN_LOW - half),
                                 evaluate * vdd + idle_high * vdd * (DRAWN_HIGH - half)),
        }
        for method, (low, high) in estimates.items():
            rows.append([netlist, method, "centre", *bench.CENTRE, f"{low * 1e15:.1f}", f"{high * 1e15:.1f}",
                         f"{(low + high) * 1e15:.1f}", "", f"{rate * 1e-6:.1f}",
                         f"{(low + high) * rate * 1e6:.2f}", f"{reset / half * 1e6:.2f}", "", "",
                         f"{(low + high) / bit:.3f}"])
    write_csv("drawn_energy.csv", f"gsb_trng_1 at {corner}, VDD's energy: clocked, the mean of cycles "
              f"{DRAWN_DROPPED} to {DRAWN_CYCLES - 1} of {DRAWN_CYCLES} ({DRAWN_LOW * 1e9:g} ns low, "
              f"{DRAWN_HIGH * 1e9:g} ns high, {DRAWN_EDGE * 1e12:g} ps edges, phases split at the edges' "
              f"midpoints) with {DRAWN_KICK * 1e6:g} uA into TA from {-DRAWN_KICK_SPAN[0] * 1e9:g} ns before "
              f"to {DRAWN_KICK_SPAN[1] * 1e9:g} ns after each rise, in one sign or alternating, and the mean "
              f"currents {DRAWN_IDLE * 1e9 / 2:g} to {DRAWN_IDLE * 1e9:g} ns into each held state; estimates "
              f"from the supply stage's {SUPPLY_PERIOD * 1e9:g} ns period, its reset scaled linearly to "
              f"{DRAWN_LOW * 1e9:g} ns, or each phase's rest at the clocked run's held currents (their "
              "CLK-low current is the reset's mean)",
              [["netlist", "method", "code", "coarse", "fine", "low_phase_fJ", "high_phase_fJ", "bit_fJ",
                "bit_spread_fJ", "rate_Mbit_s", "power_uW", "clk_low_uA", "clk_high_nA", "ta_wins",
                "estimate_over_clocked"]] + rows)

    schematic = {row["corner"]: row for row in read_results("resolution.csv")}
    compared = ["tau_ps", "p1e-6_ns", "q_p1e-6_ns"]
    rows = [resolution_row(corner, logs[f"resolution_{corner}"]) + [schematic[corner][key] for key in compared]
            for corner in CORNERS]
    write_csv("drawn_resolution.csv", f"gsb_trng_1 as extracted {RESOLUTION_NOTE}; the CDL's figures from "
              "resolution.csv", [RESOLUTION_COLUMNS + [f"schematic_{key}" for key in compared]] + rows)


STAGES["drawn"] = drawn


if __name__ == "__main__":
    main()
