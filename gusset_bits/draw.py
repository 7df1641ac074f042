"""Shapes on the kit's layers with klayout.db: boxes, contacts, vias, pins and transistor rows."""
import os
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .rules import GRID

KIT = "ihp-sg13g2"
DBU = 0.001
# Slack for comparisons of lengths computed in floating point, far below the grid.
TOLERANCE = 1e-9


class DrawError(Exception):
    """A layout that cannot be drawn; the message is one line."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrawError("PDK_ROOT is not set")
    if not (Path(root) / KIT).is_dir():
        raise DrawError(f"PDK_ROOT={root} holds no {KIT}")
    return Path(root)


def kit_file(*parts):
    return pdk_root().joinpath(KIT, *parts)


def kit_layers():
    """Layer name ('Metal1.pin') to (layer, datatype), read from the kit's layer properties."""
    path = kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        text = path.read_text()
    except OSError as error:
        raise DrawError(f"{path}: cannot read the kit's layer table ({error.strerror})") from None
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            layers[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    if "Activ.drawing" not in layers:
        raise DrawError(f"{path}: no Activ.drawing layer")
    return layers


def nm(value):
    """um to database units, refusing a value off the grid."""
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise DrawError(f"{value} um is off the {GRID} um grid")
    return int(round(steps)) * int(round(GRID / DBU))


@dataclass(frozen=True)
class Box:
    """A rectangle in um."""
    left: float
    bottom: float
    right: float
    top: float

    @property
    def center_x(self):
        return (self.left + self.right) / 2

    @property
    def center_y(self):
        return (self.bottom + self.top) / 2


class Drawing:
    """One cell being drawn; coordinates in um."""

    def __init__(self, name, rules, layers=None):
        self.rules = rules
        self.layers = layers or kit_layers()
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.name = name

    def index(self, layer):
        full = layer if "." in layer else layer + ".drawing"
        if full not in self.layers:
            raise DrawError(f"the kit has no layer {full}")
        number, datatype = self.layers[full]
        return self.layout.layer(number, datatype)

    def rect(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise DrawError(f"empty {layer} box {left},{bottom};{right},{top}")
        self.cell.shapes(self.index(layer)).insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))
        return Box(left, bottom, right, top)

    def box(self, layer, box):
        return self.rect(layer, box.left, box.bottom, box.right, box.top)

    def square(self, layer, x, y, size):
        half = size / 2
        return self.rect(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, string, x, y):
        x, y = round(x / GRID) * GRID, round(y / GRID) * GRID
        self.cell.shapes(self.index(layer)).insert(db.Text(string, db.Trans(nm(x), nm(y))))

    def contact(self, x, y):
        return self.square("Cont", x, y, self.rules.get("Cnt.a"))

    def pin(self, metal, net, box):
        """Metal with a pin shape over it and the net's label on the pin purpose."""
        self.box(metal, box)
        self.box(metal + ".pin", box)
        self.text(metal + ".pin", net, box.center_x, box.center_y)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.stem + ".partial" + path.suffix)
        self.layout.write(str(partial))
        partial.replace(path)


def pad_size(rules):
    return rules.get("Cnt.a") + 2 * rules.get("Cnt.c")


def strip_pitch(rules, width, length):
    """Centre distance from a pad to the next pad across one gate."""
    return pad_size(rules) + 2 * pad_gap(rules, width) + length


def pad_gap(rules, width):
    """Space from a pad's Activ to the gate beside it."""
    contact_to_gate = rules.get("Cnt.f") - rules.get("Cnt.c")
    if width >= pad_size(rules):
        return contact_to_gate
    # A pad wider than the channel is bare Activ beside the gate's end cap.
    return max(contact_to_gate, rules.get("Gat.d"))


def strip(drawing, left, y_mid, width, length, gates):
    """Activ and contacts of a transistor row, gates + 1 contacted pads from x = left.

    A finger narrower than a contacted pad gets pads of full size on a narrow channel.
    Wider fingers get a column of contacts in each pad."""
    rules = drawing.rules
    pad = pad_size(rules)
    pitch = strip_pitch(rules, width, length)
    pad_height = max(pad, width)
    pads = [Box(left + index * pitch, y_mid - pad_height / 2,
                left + index * pitch + pad, y_mid + pad_height / 2) for index in range(gates + 1)]
    drawing.rect("Activ", left, y_mid - width / 2, pads[-1].right, y_mid + width / 2)
    for box in pads:
        drawing.box("Activ", box)
        for y in contact_column(rules, box):
            drawing.contact(box.center_x, y)


def contact_column(rules, box):
    """Centres of the contacts that fit in a pad, spread evenly from its ends."""
    size = rules.get("Cnt.a")
    space = rules.get("Cnt.b")
    room = box.top - box.bottom - 2 * rules.get("Cnt.c")
    count = max(1, int((room + space + TOLERANCE) // (size + space)))
    if count == 1:
        return [box.center_y]
    first = box.bottom + rules.get("Cnt.c") + size / 2
    last = box.top - rules.get("Cnt.c") - size / 2
    step = snap_down((last - first) / (count - 1))
    return [first + index * step for index in range(count)]


def snap_down(value):
    return int(value / GRID + TOLERANCE) * GRID


def snap_up(value):
    steps = value / GRID
    return (int(steps) + (0 if abs(steps - int(steps)) < TOLERANCE else 1)) * GRID


def contacts_half(rules, pad_height):
    """Half the height of a pad's contact column."""
    return pad_height / 2 - rules.get("Cnt.c")


def supply_pad(rules, x, y, pad_height, upward):
    """Metal1 over a pad's contact column, with an end cap on the side away from its rail."""
    half = rules.get("Cnt.a") / 2
    rise = contacts_half(rules, pad_height)
    end = rules.get("M1.c1")
    if upward:
        return Box(x - half, y - rise - end, x + half, y + rise)
    return Box(x - half, y - rise, x + half, y + rise + end)


def via_box(rules, x, y):
    half = rules.get("V1.a") / 2
    return Box(x - half, y - half, x + half, y + half)
