"""Transistor strips, half coordinates and Metal1 wiring shared by the hand-placed layouts."""
from dataclasses import dataclass

from .draw import TOLERANCE, Box, contact_column, pad_size, snap_up

# A shared node between two gates, with no contacts
JOINT = "~"


@dataclass
class Pad:
    net: str
    x: float
    width: float
    height: float

    @property
    def left(self):
        return self.x - self.width / 2

    @property
    def right(self):
        return self.x + self.width / 2


@dataclass
class Gate:
    device: str
    x: float
    finger: float
    length: float

    @property
    def left(self):
        return self.x - self.length / 2

    @property
    def right(self):
        return self.x + self.length / 2


class Strip:
    """One diffusion strip: pads and gates along x, every channel starting at y = base.

    items run from left to right: a device name of sizes is a gate, JOINT a shared node without
    contacts, a (net, width) pair a pad of that width and any other name a contacted pad.
    sizes gives each device's width over all fingers and its length, in um."""

    def __init__(self, rules, items, fingers, base, sizes):
        self.rules = rules
        self.base = base
        pad = pad_size(rules)
        elements = []
        for item in items:
            if item == JOINT:
                elements.append(None)
            elif isinstance(item, str) and item in sizes:
                width, length = sizes[item]
                elements.append(Gate(item, 0.0, width / fingers[item], length))
            else:
                net, width = item if isinstance(item, tuple) else (item, pad)
                elements.append(Pad(net, 0.0, width, pad))
        for index, element in enumerate(elements):
            if isinstance(element, Pad):
                beside = [elements[i] for i in (index - 1, index + 1) if 0 <= i < len(elements)]
                element.height = max([pad] + [gate.finger for gate in beside
                                              if isinstance(gate, Gate)])
        # Place from x = 0 at the left edge
        edge = 0.0
        previous = None
        for element in elements:
            if element is None:
                edge += rules.get("Gat.b")
            elif isinstance(element, Pad):
                if isinstance(previous, Gate):
                    edge += self.gap(element, previous)
                element.x = edge + element.width / 2
                edge += element.width
            else:
                if isinstance(previous, Pad):
                    edge += self.gap(previous, element)
                element.x = edge + element.length / 2
                edge += element.length
            previous = element
        self.elements = elements
        self.length = edge

    def gap(self, pad, gate):
        """Space from a pad's Activ to the gate beside it."""
        contact_to_gate = self.rules.get("Cnt.f") - self.rules.get("Cnt.c")
        if pad.height > gate.finger + TOLERANCE:
            # The gate's end cap runs beside the taller pad.
            return max(contact_to_gate, self.rules.get("Gat.d"))
        return contact_to_gate

    def shift(self, dx):
        for element in self.elements:
            if element is not None:
                element.x += dx
        return self

    def place_pad(self, net, x):
        return self.shift(x - self.pad(net).x)

    def place_gate(self, device, x):
        return self.shift(x - self.gate(device).x)

    def pads(self, net=None):
        return [e for e in self.elements if isinstance(e, Pad) and net in (None, e.net)]

    def gates(self, device=None):
        return [e for e in self.elements if isinstance(e, Gate) and device in (None, e.device)]

    def pad(self, net, occurrence=0):
        return self.pads(net)[occurrence]

    def gate(self, device, occurrence=0):
        return self.gates(device)[occurrence]

    @property
    def left(self):
        return self.elements[0].left

    @property
    def right(self):
        return self.elements[-1].right

    def contacts(self, pad):
        """Contact centres of a pad, nearest the base first."""
        box = Box(pad.left, self.base, pad.right, self.base + pad.height)
        return contact_column(self.rules, box)


def count_fingers(strips, sizes):
    fingers = {}
    for items in strips:
        for item in items:
            if isinstance(item, str) and item in sizes:
                fingers[item] = fingers.get(item, 0) + 1
    return fingers


class Half:
    """Draws in half coordinates: y from the half's outer VSS rail towards the middle rail."""

    def __init__(self, drawing, height, upper):
        self.drawing = drawing
        self.height = height
        self.upper = upper

    def y(self, y):
        return self.height - y if self.upper else y

    def rect(self, layer, left, bottom, right, top):
        if self.upper:
            bottom, top = self.height - top, self.height - bottom
        return self.drawing.rect(layer, left, min(bottom, top), right, max(bottom, top))

    def box(self, layer, box):
        return self.rect(layer, box.left, box.bottom, box.right, box.top)

    def square(self, layer, x, y, size):
        half = size / 2
        return self.rect(layer, x - half, y - half, x + half, y + half)

    def contact(self, x, y):
        return self.square("Cont", x, y, self.drawing.rules.get("Cnt.a"))


class Wiring:
    """Metal1, Via1 and poly contacts of one half, with the rule table's enclosures."""

    def __init__(self, half):
        self.half = half
        self.rules = half.drawing.rules
        rules = self.rules
        self.cont = rules.get("Cnt.a")
        self.cap = rules.get("M1.c1")
        self.wire = rules.get("M1.a")
        self.via = rules.get("V1.a")
        self.poly_pad = rules.get("Cnt.a") + 2 * rules.get("Cnt.d")

    def m1(self, x0, y0, x1, y1):
        """A straight Metal1 wire between two centre points, half its width past each."""
        half = self.wire / 2
        return self.half.rect("Metal1", min(x0, x1) - half, min(y0, y1) - half,
                              max(x0, x1) + half, max(y0, y1) + half)

    def side_caps(self, x, y):
        """Metal1 over one contact with its enclosure along x."""
        half = self.cont / 2
        return self.half.rect("Metal1", x - half - self.cap, y - half, x + half + self.cap, y + half)

    def end_caps(self, x, y):
        """Metal1 over one contact with its enclosure along y."""
        half = self.cont / 2
        return self.half.rect("Metal1", x - half, y - half - self.cap, x + half, y + half + self.cap)

    def poly_contact(self, x, y):
        self.half.square("GatPoly", x, y, self.poly_pad)
        self.half.contact(x, y)
        self.end_caps(x, y)

    def via_pad(self, x, y, vertical=True, widen=0):
        """Via1 with Metal1 around it, long along y when vertical, and Metal2 long along y. A
        Metal1 pad on its own is widened along x, to the right for widen 1, to the left for -1,
        both ways for 2, until it meets M1.d."""
        rules = self.rules
        half = self.via / 2
        long_side = half + rules.get("V1.c1")
        short_side = half + rules.get("V1.c")
        if vertical:
            box = Box(x - short_side, y - long_side, x + short_side, y + long_side)
        else:
            box = Box(x - long_side, y - short_side, x + long_side, y + short_side)
        if widen:
            extra = max(0.0, snap_up(rules.get("M1.d") / (box.top - box.bottom))
                        - (box.right - box.left))
            if widen == 2:
                extra = snap_up(extra / 2)
                box = Box(box.left - extra, box.bottom, box.right + extra, box.top)
            elif widen > 0:
                box = Box(box.left, box.bottom, box.right + extra, box.top)
            else:
                box = Box(box.left - extra, box.bottom, box.right, box.top)
        self.half.box("Metal1", box)
        self.half.square("Via1", x, y, self.via)
        m2_long = half + rules.get("M2.c1")
        m2_short = half + rules.get("M2.c")
        self.half.rect("Metal2", x - m2_short, y - m2_long, x + m2_short, y + m2_long)

    def pad_stripe(self, strip, pad, to_y=None, caps=True, far_cap=True):
        """Contacts of a pad with Metal1 over them, on to y = to_y when given. The end contacts
        that the wire does not pass get their enclosure along x; caps=False leaves the contacts
        to a wire drawn over them, far_cap=False leaves the far one to a via's pad."""
        ys = strip.contacts(pad)
        for y in ys:
            self.half.contact(pad.x, y)
        if not caps:
            return
        low, high = min(ys), max(ys)
        if to_y is None:
            self.side_caps(pad.x, low)
            self.side_caps(pad.x, high)
            self.m1(pad.x, low, pad.x, high)
            return
        far = high if to_y < low else low
        if far_cap:
            self.side_caps(pad.x, far)
        self.m1(pad.x, far, pad.x, to_y)


def draw_strip(half, strip):
    """Activ and gate poly of a strip; the contacts come with the wiring."""
    extension = half.drawing.rules.get("Gat.c")
    base = strip.base
    elements = strip.elements
    for index, element in enumerate(elements):
        if isinstance(element, Pad):
            half.rect("Activ", element.left, base, element.right, base + element.height)
        elif isinstance(element, Gate):
            # A joint's Activ runs from gate to gate.
            before, after = elements[index - 1], elements[index + 1]
            left = before.right if before else elements[index - 2].right
            right = after.left if after else elements[index + 2].left
            half.rect("Activ", left, base, right, base + element.finger)
            half.rect("GatPoly", element.left, base - extension, element.right,
                      base + element.finger + extension)


def poly(half, left, bottom, right, top):
    half.rect("GatPoly", left, bottom, right, top)


def nmos_base(rules):
    """NMOS channels clear of the pSD that a kit cell brings over the rail."""
    return rules.get("template.psd_rail_half_height") + rules.get("pSD.j")


def track(rules, x):
    """The routing track nearest x."""
    site = rules.get("template.site_width")
    offset = rules.get("template.pin_offset")
    return offset + round((x - offset) / site) * site

