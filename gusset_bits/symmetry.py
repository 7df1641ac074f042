"""Mirror-symmetry check of the PUF bit and of the random-bit latch's mirrored part.

Inside a window that spans the boundary's height, the device layers must be exact mirror images
about the window's middle. The node pairs cross the axis in the wiring, so the wiring is judged
instead by the extracted capacitance of each pair's one node against its other, which must agree
within CAPACITANCE_TOLERANCE.
"""
import math
from dataclasses import dataclass, field
from numbers import Real
from pathlib import Path

import klayout.db as db

from . import cells
from .draw import kit_layers
from .rules import GRID, load, on_grid

DEVICE_LAYERS = ("Activ", "GatPoly", "pSD", "NWell", "Cont")
CAPACITANCE_TOLERANCE = 0.02
NODES = ("q", "qb")


class SymmetryError(Exception):
    """An input that the check cannot read; the message is one line."""


@dataclass(frozen=True)
class Description:
    """What is mirrored in a cell: its node pairs, and whether only a window of it is."""
    pairs: tuple
    windowed: bool = False   # window from the layout module's mirror_window(rules)

    @property
    def nodes(self):
        return tuple(node for pair in self.pairs for node in pair)


DESCRIPTIONS = {
    "gsb_pufcell_1": Description(pairs=(NODES,)),
    # HA and HB differ by design, since the fine legs hang on HA only, and are not compared.
    "gsb_trng_1": Description(pairs=(("ta", "tb"), ("ga", "gb"), ("da", "db")), windowed=True),
}


@dataclass
class Result:
    cell: str
    axis_um: float
    asymmetric: dict = field(default_factory=dict)   # layer: area in um2 of its mirror difference
    capacitance_ff: dict = field(default_factory=dict)
    pairs: tuple = (NODES,)
    window_um: tuple = None   # (left, right) when only a window of the cell is mirrored

    def pair_mismatch(self, pair):
        """Relative difference of a pair's capacitance, against its larger node."""
        low, high = sorted(self.capacitance_ff[node] for node in pair)
        return (high - low) / high

    @property
    def mismatch(self):
        """The largest relative difference of any pair."""
        return max(self.pair_mismatch(pair) for pair in self.pairs)

    @property
    def differing(self):
        """The pairs outside CAPACITANCE_TOLERANCE."""
        return [pair for pair in self.pairs if self.pair_mismatch(pair) > CAPACITANCE_TOLERANCE]

    @property
    def passed(self):
        return not self.asymmetric and not self.differing

    def lines(self):
        out = []
        for layer in DEVICE_LAYERS:
            area = self.asymmetric.get(layer)
            out.append(f"{layer}: " + (f"not a mirror image ({area:.4f} um2 differ)" if area
                                       else "mirror image"))
        for pair in self.pairs:
            caps = ", ".join(f"{node.upper()} {self.capacitance_ff[node]:.4f} fF" for node in pair)
            mismatch = self.pair_mismatch(pair)
            verdict = "within" if mismatch <= CAPACITANCE_TOLERANCE else "outside"
            out.append(f"wiring capacitance: {caps}, {mismatch:.2%} apart, {verdict} "
                       f"{CAPACITANCE_TOLERANCE:.0%}")
        if self.asymmetric:
            where = f"x = {self.axis_um:g} um"
            if self.window_um:
                where += f" in the window x {self.window_um[0]:g} to {self.window_um[1]:g} um"
            out.append(f"{self.cell}: FAIL, device layers are not mirror images about {where}")
        elif self.differing:
            pairs = ", ".join(f"{first.upper()} and {second.upper()}"
                              for first, second in self.differing)
            out.append(f"{self.cell}: FAIL, {pairs} wiring capacitance differ")
        else:
            out.append(f"{self.cell}: PASS")
        return out


def description(cell_name):
    if cell_name not in DESCRIPTIONS:
        raise SymmetryError(f"{cell_name} has no symmetry description; described cells: "
                            f"{', '.join(sorted(DESCRIPTIONS))}")
    return DESCRIPTIONS[cell_name]


def layout_window(cell_name, rules):
    """The mirrored window (left, right) in um from the cell's layout module."""
    kind = next((kind for kind in cells.KINDS.values() if kind.name == cell_name), None)
    if kind is None:
        raise SymmetryError(f"{cell_name} is not a cell that gusset-bits builds, so it has no "
                            f"layout module to give its window")
    try:
        module = kind.layout_module()
    except FileNotFoundError:
        raise SymmetryError(f"{cell_name}: no layout module {kind.folder / 'layout.py'}") from None
    if not hasattr(module, "mirror_window"):
        raise SymmetryError(f"{cell_name}: its layout module has no mirror_window")
    window = module.mirror_window(rules)
    # A window of None would mean the whole cell, which this cell must not be judged by.
    if window is None:
        raise SymmetryError(f"{cell_name}: mirror_window gave no window")
    return window


def window_box(window, boundary, dbu, where):
    """The window as a box of the boundary's height, refusing one that cannot be judged."""
    if (not isinstance(window, (tuple, list)) or len(window) != 2
            or not all(isinstance(side, Real) and not isinstance(side, bool) and math.isfinite(side)
                       for side in window)):
        raise SymmetryError(f"{where}: the window {window!r} is not a pair of finite numbers in um")
    left, right = window
    off = [side for side in window if not on_grid(side)]
    if off:
        raise SymmetryError(f"{where}: the window x {left:g} to {right:g} um has "
                            f"{', '.join(f'{side:g}' for side in off)} off the {GRID} um grid")
    if right <= left:
        raise SymmetryError(f"{where}: the window x {left:g} to {right:g} um is empty")
    box = db.Box(round(left / dbu), boundary.bottom, round(right / dbu), boundary.top)
    if box.left < boundary.left or box.right > boundary.right:
        raise SymmetryError(f"{where}: the window x {left:g} to {right:g} um reaches outside the "
                            f"prBoundary, x {boundary.left * dbu:g} to {boundary.right * dbu:g} um")
    return box


def device_layer_differences(gds, cell_name, layers=None, window=None):
    """Per device layer, the area (um2) of its difference from its mirror image inside the
    window; and the axis in um. Without a window the whole cell between its prBoundary's sides
    is mirrored."""
    layers = layers or kit_layers()
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SymmetryError(f"{gds}: cannot read the layout ({error})") from None
    if not layout.has_cell(cell_name):
        raise SymmetryError(f"{gds}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*layers["prBoundary.boundary"])))
    if boundary.is_empty():
        raise SymmetryError(f"{gds}: {cell_name} has no prBoundary")
    box = boundary.bbox()
    if window is not None:
        box = window_box(window, box, layout.dbu, f"{gds}: {cell_name}")
    inside = db.Region(box)
    twice_axis = box.left + box.right
    mirror = db.Trans(db.Trans.M90, twice_axis, 0)
    differences = {}
    for name in DEVICE_LAYERS:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*layers[name + ".drawing"]))) & inside
        if region.is_empty():
            raise SymmetryError(f"{gds}: {cell_name} has nothing on {name} in x "
                                f"{box.left * layout.dbu:g} to {box.right * layout.dbu:g} um")
        difference = region ^ region.transformed(mirror)
        if not difference.is_empty():
            differences[name] = difference.area() * layout.dbu ** 2
    return differences, twice_axis * layout.dbu / 2


def node_capacitance(netlist, nodes=NODES):
    """Sum of the extracted wiring capacitors on each node, in fF."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except OSError as error:
        raise SymmetryError(f"{path}: cannot read the extracted netlist ({error.strerror})") from None
    totals = {node: 0.0 for node in nodes}
    seen = set()
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        head = words[0][0].upper()
        if words[0].lower() in (".subckt", ".ends") or head == "X":
            seen.update(word.lower() for word in words[1:] if "=" not in word)
            continue
        if head != "C" or len(words) != 4:
            raise SymmetryError(f"{path}:{number}: unexpected line: {line.strip()}")
        try:
            value = float(words[3])
        except ValueError:
            raise SymmetryError(f"{path}:{number}: unreadable capacitance {words[3]!r}") from None
        for net in (words[1].lower(), words[2].lower()):
            seen.add(net)
            if net in totals:
                totals[net] += value * 1e15
    missing = [node for node in nodes if node not in seen]
    if missing:
        raise SymmetryError(f"{path}: no net {', '.join(missing)}")
    empty = [node for node in nodes if totals[node] <= 0.0]
    if empty:
        raise SymmetryError(f"{path}: no wiring capacitance on {', '.join(empty)}")
    return totals


def check(gds, netlist, cell_name, rules=None):
    """The cell's device layers against their mirror image and its node pairs' capacitance;
    rules is the rule table that the cell was built with (default rules/sg13g2.csv)."""
    described = description(cell_name)
    window = None
    if described.windowed:
        window = layout_window(cell_name, rules if rules is not None else load())
    differences, axis = device_layer_differences(gds, cell_name, window=window)
    return Result(cell=cell_name, axis_um=axis, asymmetric=differences,
                  capacitance_ff=node_capacitance(netlist, described.nodes),
                  pairs=described.pairs, window_um=tuple(window) if window else None)
