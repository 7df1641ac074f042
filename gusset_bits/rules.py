"""The rule table, rules/sg13g2.csv: every number that a layout script uses."""
import csv
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("key", "rule", "kind", "side", "layers", "value", "section")
KINDS = ("width", "space", "enclosure", "extension", "area", "template")
SIDES = ("min", "max")

# The kit's manufacturing grid (layout rules, section 3.1), in um.
GRID = 0.005

DEFAULT_TABLE = Path(__file__).resolve().parent.parent / "rules" / "sg13g2.csv"


class RuleError(Exception):
    """A rule table that cannot be used; the message is one line."""


@dataclass(frozen=True)
class Rule:
    key: str
    rule: str
    kind: str
    side: str
    layers: tuple
    value: float
    section: str


def on_grid(value, grid=GRID):
    """True if value (um) is a whole number of grid steps."""
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


class RuleTable:
    def __init__(self, rows, source="rule table"):
        self.source = source
        self._rows = {}
        for row in rows:
            if row.key in self._rows:
                raise RuleError(f"{source}: duplicate key {row.key}")
            self._rows[row.key] = row

    def __iter__(self):
        return iter(self._rows.values())

    def __len__(self):
        return len(self._rows)

    def __contains__(self, key):
        return key in self._rows

    def row(self, key):
        try:
            return self._rows[key]
        except KeyError:
            raise RuleError(f"{self.source}: no row {key}") from None

    def get(self, key):
        """The row's value in um (um2 for an area)."""
        return self.row(key).value


def _parse_row(fields, line, source):
    missing = [name for name in COLUMNS if not (fields.get(name) or "").strip()]
    if missing:
        raise RuleError(f"{source}:{line}: empty {', '.join(missing)}")
    key = fields["key"].strip()
    kind = fields["kind"].strip()
    side = fields["side"].strip()
    if kind not in KINDS:
        raise RuleError(f"{source}:{line}: {key}: unknown kind {kind}")
    if side not in SIDES:
        raise RuleError(f"{source}:{line}: {key}: unknown side {side}")
    try:
        value = float(fields["value"])
    except ValueError:
        raise RuleError(f"{source}:{line}: {key}: value {fields['value']!r} is not a number") from None
    # An area is on the grid when it is a whole number of grid squares.
    grid = GRID * GRID if kind == "area" else GRID
    if not on_grid(value, grid):
        raise RuleError(f"{source}:{line}: {key}: value {value} is off the {GRID} um grid")
    return Rule(key=key, rule=fields["rule"].strip(), kind=kind, side=side,
                layers=tuple(fields["layers"].split()), value=value,
                section=fields["section"].strip())


def load(path=DEFAULT_TABLE):
    """Read and validate the rule table; any fault raises RuleError with one line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot read the rule table ({error.strerror})") from None
    reader = csv.DictReader(text.splitlines())
    header = reader.fieldnames or []
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise RuleError(f"{path}: missing column {', '.join(missing)}")
    rows = []
    for line, fields in enumerate(reader, start=2):
        if None in fields:
            raise RuleError(f"{path}:{line}: more fields than columns")
        rows.append(_parse_row(fields, line, path))
    if not rows:
        raise RuleError(f"{path}: no rows")
    return RuleTable(rows, source=str(path))
