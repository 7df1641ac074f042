"""Mirror-symmetry check of the PUF bit.

The device layers must be exact mirror images about the cell's vertical axis. Q and QB cross
the axis in the wiring, so the wiring is judged instead by the extracted capacitance of Q
against QB, which must agree within CAPACITANCE_TOLERANCE.
"""
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .draw import kit_layers

DEVICE_LAYERS = ("Activ", "GatPoly", "pSD", "NWell", "Cont")
CAPACITANCE_TOLERANCE = 0.02
NODES = ("q", "qb")


class SymmetryError(Exception):
    """An input that the check cannot read; the message is one line."""


@dataclass
class Result:
    cell: str
    axis_um: float
    asymmetric: dict = field(default_factory=dict)   # layer: area in um2 of its mirror difference
    capacitance_ff: dict = field(default_factory=dict)

    @property
    def mismatch(self):
        """Relative difference of the two nodes' capacitance, against the larger one."""
        low, high = sorted(self.capacitance_ff[node] for node in NODES)
        return (high - low) / high

    @property
    def passed(self):
        return not self.asymmetric and self.mismatch <= CAPACITANCE_TOLERANCE

    def lines(self):
        out = []
        for layer in DEVICE_LAYERS:
            area = self.asymmetric.get(layer)
            out.append(f"{layer}: " + (f"not a mirror image ({area:.4f} um2 differ)" if area
                                       else "mirror image"))
        caps = ", ".join(f"{node.upper()} {self.capacitance_ff[node]:.4f} fF" for node in NODES)
        verdict = "within" if self.mismatch <= CAPACITANCE_TOLERANCE else "outside"
        out.append(f"wiring capacitance: {caps}, {self.mismatch:.2%} apart, {verdict} "
                   f"{CAPACITANCE_TOLERANCE:.0%}")
        if self.asymmetric:
            out.append(f"{self.cell}: FAIL, device layers are not mirror images about x = "
                       f"{self.axis_um:g} um")
        elif self.mismatch > CAPACITANCE_TOLERANCE:
            out.append(f"{self.cell}: FAIL, Q and QB wiring capacitance differ")
        else:
            out.append(f"{self.cell}: PASS")
        return out


def device_layer_differences(gds, cell_name, layers=None):
    """Per device layer, the area (um2) of its difference from its mirror image; and the axis."""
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
    twice_axis = box.left + box.right
    mirror = db.Trans(db.Trans.M90, twice_axis, 0)
    differences = {}
    for name in DEVICE_LAYERS:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*layers[name + ".drawing"]))).merged()
        if region.is_empty():
            raise SymmetryError(f"{gds}: {cell_name} has nothing on {name}")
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


def check(gds, netlist, cell_name):
    differences, axis = device_layer_differences(gds, cell_name)
    return Result(cell=cell_name, axis_um=axis, asymmetric=differences,
                  capacitance_ff=node_capacitance(netlist))
