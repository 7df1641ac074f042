"""Behavioural model of the calibration loop of the random-bit latch gsb_trng_1.

After reset the loop sets the coarse trim code by successive approximation, one window of bits a
bit, and then tracks with the fine code only. Voltages inside the model are whole numbers of uV, the
tables' 0.001 mV grid, so that a figure at its limit meets it exactly.
"""
import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

STEP_COLUMNS = ("corner", "kind", "code", "balance_mV")
NOISE_COLUMNS = ("corner", "noise_sigma_mV")
OFFSET_COLUMNS = ("offset_mV",)
KINDS = ("coarse", "fine")

# trng_step of the specification, the plan's overlap of fine over coarse, and trng_cover
LIMITS = {"step_over_noise": ("max", 0.5), "overlap": ("min", 1.5), "cover": ("min", 1.0)}
BIAS_WINDOWS = 1000
# A sample that has not balanced after this many tracking windows a fine code never balances.
TRACKING_WINDOWS = 4


class LoopError(Exception):
    """A table or a value that cannot be used; the message is one line."""


@dataclass(frozen=True)
class Corner:
    """One corner's tables in uV: the balance at each coarse code (fine code 0), at each fine code
    (one coarse code), and the thermal-noise sigma."""
    name: str
    coarse: tuple
    fine: tuple
    sigma: int

    @classmethod
    def from_millivolts(cls, name, coarse, fine, sigma):
        return cls(name, tuple(map(microvolts, coarse)), tuple(map(microvolts, fine)),
                   microvolts(sigma))


@dataclass(frozen=True)
class Sample:
    """One sample's loop: its offset in mV, the windows from reset to balance (None if it never
    balanced), its output bias after balance, and its tracking windows that left the fine code
    sitting at an end because the window asked for a step past it. A fine code that only visits an
    end code while it dithers is not counted."""
    offset: float
    startup: int | None
    bias: float | None
    stopped: int

    @property
    def failed(self):
        return self.startup is None or self.stopped > 0


def microvolts(value):
    """A value in mV as a whole number of uV."""
    try:
        scaled = float(value) * 1000
    except ValueError:
        raise LoopError(f"{value!r} is not a number") from None
    if not math.isfinite(scaled) or abs(scaled - round(scaled)) > 1e-6:
        raise LoopError(f"{value} mV is not a finite value on the 0.001 mV grid")
    return round(scaled)


# Tables

def _rows(path, columns):
    """(line, fields) of each row of a CSV table whose header is exactly columns. A line starting
    with # is a comment, and a blank line is refused."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LoopError(f"{path}: cannot read the table ({error.strerror})") from None
    except UnicodeDecodeError:
        raise LoopError(f"{path}: not a text file") from None
    header = None
    rows = []
    for line, text in enumerate(lines, start=1):
        if text.startswith("#"):
            continue
        if not text.strip():
            raise LoopError(f"{path}:{line}: blank line")
        fields = [field.strip() for field in next(csv.reader([text]))]
        if header is None:
            if tuple(fields) != columns:
                raise LoopError(f"{path}:{line}: columns {','.join(fields)}, not {','.join(columns)}")
            header = line
        elif len(fields) != len(columns):
            raise LoopError(f"{path}:{line}: {len(fields)} fields for {len(columns)} columns")
        else:
            rows.append((line, dict(zip(columns, fields))))
    if header is None:
        raise LoopError(f"{path}:{max(len(lines), 1)}: no header {','.join(columns)}")
    if not rows:
        raise LoopError(f"{path}:{header}: no rows under the header")
    return rows


def _value(fields, column, path, line):
    try:
        return microvolts(fields[column])
    except LoopError as error:
        raise LoopError(f"{path}:{line}: {column}: {error}") from None


def _corner_name(fields, path, line):
    if not fields["corner"]:
        raise LoopError(f"{path}:{line}: no corner name")
    return fields["corner"]


def _values(path, name, kind, codes, sizes):
    """The balances of one corner's codes of one kind in code order; codes maps each code to its
    line and balance."""
    start = min(line for line, _ in codes.values())
    if len(codes) < 2:
        raise LoopError(f"{path}:{start}: corner {name} has one {kind} code, a trim needs two or more")
    size = 1 << (len(codes) - 1).bit_length()
    for code, (line, _) in codes.items():
        if code >= size:
            raise LoopError(f"{path}:{line}: {name} {kind} code {code} is out of range for "
                            f"{len(codes)} codes")
    missing = [str(code) for code in range(size) if code not in codes]
    if missing:
        raise LoopError(f"{path}:{start}: {name} {kind} codes 0 to {size - 1} lack {', '.join(missing)}")
    first_size, first_name = sizes.setdefault(kind, (size, name))
    if size != first_size:
        raise LoopError(f"{path}:{start}: {name} has {size} {kind} codes, {first_name} has {first_size}")
    values = [codes[code][1] for code in range(size)]
    rising = _rising(values)
    for code in range(1, size):
        step = values[code] - values[code - 1]
        if step == 0 or (step > 0) != rising:
            way = "rise" if rising else "fall"
            raise LoopError(f"{path}:{codes[code][0]}: {name} {kind} balance does not {way} from code "
                            f"{code - 1} to {code} as from the first code to the last")
    return tuple(values)


def _steps(path):
    """{corner: (first line, coarse balances, fine balances)} of a step table."""
    groups = {}
    for line, fields in _rows(path, STEP_COLUMNS):
        name = _corner_name(fields, path, line)
        kind = fields["kind"]
        if kind not in KINDS:
            raise LoopError(f"{path}:{line}: kind {kind!r} is neither coarse nor fine")
        if not re.fullmatch(r"[+-]?[0-9]+", fields["code"]):
            raise LoopError(f"{path}:{line}: code {fields['code']!r} is not a whole number")
        code = int(fields["code"])
        if code < 0:
            raise LoopError(f"{path}:{line}: code {code} is out of range")
        value = _value(fields, "balance_mV", path, line)
        codes = groups.setdefault(name, {}).setdefault(kind, {})
        if code in codes:
            raise LoopError(f"{path}:{line}: {name} {kind} code {code} repeats line {codes[code][0]}")
        codes[code] = (line, value)
    tables = {}
    sizes = {}
    for name, kinds in groups.items():
        first = min(line for codes in kinds.values() for line, _ in codes.values())
        for kind in KINDS:
            if kind not in kinds:
                raise LoopError(f"{path}:{first}: corner {name} has no {kind} rows")
        tables[name] = (first, *(_values(path, name, kind, kinds[kind], sizes) for kind in KINDS))
    return tables


def _noise(path):
    """{corner: (line, sigma)} of a noise table."""
    sigmas = {}
    for line, fields in _rows(path, NOISE_COLUMNS):
        name = _corner_name(fields, path, line)
        if name in sigmas:
            raise LoopError(f"{path}:{line}: corner {name} repeats line {sigmas[name][0]}")
        sigma = _value(fields, "noise_sigma_mV", path, line)
        if sigma <= 0:
            raise LoopError(f"{path}:{line}: noise sigma {fields['noise_sigma_mV']} mV is not positive")
        sigmas[name] = (line, sigma)
    return sigmas


def read(steps, noise):
    """The corners of a step table and a noise table, in the step table's order."""
    tables = _steps(steps)
    sigmas = _noise(noise)
    for name, (line, _, _) in tables.items():
        if name not in sigmas:
            raise LoopError(f"{steps}:{line}: corner {name} has no row in {noise}")
    for name, (line, _) in sigmas.items():
        if name not in tables:
            raise LoopError(f"{noise}:{line}: corner {name} has no rows in {steps}")
    return [Corner(name, coarse, fine, sigmas[name][1]) for name, (_, coarse, fine) in tables.items()]


def read_offsets(path):
    """Sample offsets in mV from a table with the one column offset_mV."""
    return [_value(fields, "offset_mV", path, line) / 1000
            for line, fields in _rows(path, OFFSET_COLUMNS)]


def draw_offsets(sigma, count, seed):
    """Sample offsets in mV from a normal distribution, on the 0.001 mV grid."""
    generator = numpy.random.default_rng([seed, 0])
    return [round(float(value), 3) for value in generator.normal(0.0, sigma, count)]


# Checks

def worst_step(values):
    """The largest absolute difference between adjacent codes, and the code k of that step from k
    to k + 1 (the lowest such k on a tie)."""
    if len(values) < 2:
        raise LoopError(f"a table of {len(values)} codes has no step")
    steps = [abs(high - low) for low, high in zip(values, values[1:])]
    code = max(range(len(steps)), key=steps.__getitem__)
    return steps[code], code


def step_over_noise(corner):
    """The worst fine step over the noise sigma, and the fine code of that step."""
    step, code = worst_step(corner.fine)
    return step / corner.sigma, code


def fine_range(corner):
    return abs(corner.fine[-1] - corner.fine[0])


def overlap(corner):
    """The fine range over the largest coarse step, and the coarse code of that step."""
    step, code = worst_step(corner.coarse)
    return fine_range(corner) / step, code


def balance(corner, coarse, fine):
    """The balance in uV at a coarse and a fine code, whose legs add."""
    return corner.coarse[coarse] + corner.fine[fine] - corner.fine[0]


def _pairs(corner):
    return [(coarse, fine) for coarse in range(len(corner.coarse)) for fine in range(len(corner.fine))]


def centre(corner):
    """The centre code (coarse, fine) is the pair of codes whose balance lies nearest zero, which
    balances a latch without offset. On a tie it is the lowest coarse code, then fine code."""
    return min(_pairs(corner), key=lambda pair: abs(balance(corner, *pair)))


def cover(corner, offset):
    """The trim's reach from the centre code toward the side that cancels an offset in mV, over the
    offset's magnitude, and the centre code. It is infinite for a zero offset."""
    offset = microvolts(offset)
    middle = centre(corner)
    balances = [balance(corner, *pair) for pair in _pairs(corner)]
    if offset > 0:
        reach = balance(corner, *middle) - min(balances)
    else:
        reach = max(balances) - balance(corner, *middle)
    return (reach / abs(offset) if offset else math.inf), middle


def within(check, figure):
    """True if a figure of a check meets its limit, compared exactly."""
    side, limit = LIMITS[check]
    return figure <= limit if side == "max" else figure >= limit


# Loop

def probability(level, sigma):
    """The chance of a 1 at a level (balance plus offset) and a noise sigma in the same unit."""
    return 0.5 * (1 + math.erf(level / (sigma * math.sqrt(2))))


def ones(level, sigma, length, generator):
    """The ones in a window of length bits, in one binomial draw."""
    return int(generator.binomial(length, probability(level, sigma)))


def _rising(values):
    return values[-1] > values[0]


def start_code(corner):
    """The fine code at reset."""
    span = fine_range(corner)
    step, _ = worst_step(corner.coarse)
    # The search leaves the balance within one coarse step S on the side its bits move away from,
    # so the fine code starts (F - S) / 2 from its end on that side. It can then move the balance a
    # whole step S toward zero and still has (F - S) / 2 to spare at either end.
    if _rising(corner.coarse):
        target = min(corner.fine) + (span - step) / 2
    else:
        target = max(corner.fine) - (span - step) / 2
    return min(range(len(corner.fine)), key=lambda code: abs(corner.fine[code] - target))


def search(corner, fine, offset, length, generator):
    """The coarse code by successive approximation, MSB first, one window a bit; offset in uV."""
    rising = _rising(corner.coarse)
    code = 0
    bit = len(corner.coarse) // 2
    while bit:
        trial = code | bit
        count = ones(balance(corner, trial, fine) + offset, corner.sigma, length, generator)
        # Keep the bit while the balance stays on the side that the bit moves away from.
        if (2 * count < length) if rising else (2 * count > length):
            code = trial
        bit //= 2
    return code


def track(corner, fine, count, length):
    """The fine code that a window of count ones asks for, which may lie past an end. More than
    half ones ask for one step toward lower balance, fewer for one step toward higher balance, and
    exactly half for the same code."""
    lower = -1 if _rising(corner.fine) else 1
    if 2 * count > length:
        return fine + lower
    if 2 * count < length:
        return fine - lower
    return fine


def run_sample(corner, length, offset, generator, bias_windows=BIAS_WINDOWS):
    """One sample's loop from reset, with windows of length bits and an offset in mV. The sample
    balances after the first window that leaves it within one worst fine step of zero, and its
    bias is taken over bias_windows windows after that."""
    offset_microvolts = microvolts(offset)
    tolerance, _ = worst_step(corner.fine)
    last = len(corner.fine) - 1
    fine = start_code(corner)
    coarse = search(corner, fine, offset_microvolts, length, generator)
    windows = (len(corner.coarse) - 1).bit_length()
    limit = windows + TRACKING_WINDOWS * len(corner.fine)
    stopped = 0

    def window():
        nonlocal fine, stopped
        count = ones(balance(corner, coarse, fine) + offset_microvolts, corner.sigma, length, generator)
        wanted = track(corner, fine, count, length)
        fine = min(max(wanted, 0), last)
        stopped += wanted != fine
        return count

    while abs(balance(corner, coarse, fine) + offset_microvolts) > tolerance:
        if windows == limit:
            return Sample(offset, None, None, stopped)
        window()
        windows += 1
    total = sum(window() for _ in range(bias_windows))
    return Sample(offset, windows, total / (bias_windows * length) - 0.5, stopped)


def run(corner, length, offsets, generator, bias_windows=BIAS_WINDOWS):
    return [run_sample(corner, length, offset, generator, bias_windows) for offset in offsets]


# Report

def report(corners, lengths, offsets, seed):
    """The lines of the checks and of the loop's figures at each corner and window length, and
    whether every check meets its limit and every sample balanced without saturating."""
    passed = True
    lines = ["corner        step/noise  fine code  overlap  coarse code  cover below 1"]
    for corner in corners:
        step, step_code = step_over_noise(corner)
        spread, spread_code = overlap(corner)
        short = sum(not within("cover", cover(corner, offset)[0]) for offset in offsets)
        passed = passed and within("step_over_noise", step) and within("overlap", spread) and not short
        lines.append(f"{corner.name:<12}  {step:>10.3f}  {step_code:>9}  {spread:>7.3f}  "
                     f"{spread_code:>11}  {short:>6} of {len(offsets)}")
    lines.append(f"limits: step/noise at most {LIMITS['step_over_noise'][1]}, overlap at least "
                 f"{LIMITS['overlap'][1]}, cover at least {LIMITS['cover'][1]}")
    lines += ["", "corner        window  start-up mean  start-up max  bias mean  bias max  "
              "saturated or unbalanced"]
    for corner in corners:
        for length in lengths:
            # Each row starts from the same seed, so its figures do not depend on the rows before it.
            samples = run(corner, length, offsets, numpy.random.default_rng([seed, 1]))
            failed = sum(sample.failed for sample in samples)
            passed = passed and not failed
            balanced = [sample for sample in samples if sample.startup is not None]
            if balanced:
                startups = [sample.startup for sample in balanced]
                biases = [sample.bias for sample in balanced]
                figures = (f"{sum(startups) / len(startups):>13.1f}  {max(startups):>12}  "
                           f"{sum(biases) / len(biases):>+9.4f}  {max(map(abs, biases)):>8.4f}")
            else:
                figures = f"{'none':>13}  {'none':>12}  {'none':>9}  {'none':>8}"
            lines.append(f"{corner.name:<12}  {length:>6}  {figures}  {failed:>4} of {len(samples)}")
    return lines, passed
