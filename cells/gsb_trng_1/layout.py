"""gsb_trng_1: metastable random-bit latch with its whole trim.

From left to right: a tie column, the fine legs, the coarse legs of side A, the core, the coarse
legs of side B, the trim inverters and a tie column. The trim legs are vertical NMOS strips whose
channels pass under the middle rail, in regions without NWell. The coarse legs of both sides and
the core are drawn once for side A and once as its mirror image, so that their device layers are
mirror images about the core's axis; the inverters that split across the axis are halves of one
device in parallel. The trim lines cross the core on Metal3. The cell ties its own wells, since no
tap beside it could reach the legs in its middle.
"""
from dataclasses import dataclass, field
from pathlib import Path

from gusset_bits import spice
from gusset_bits.draw import TOLERANCE, Box, DrawError, pad_size, snap_down, snap_up
from gusset_bits.strips import nmos_base

CELL = "gsb_trng_1"
CDL = Path(__file__).with_name(f"{CELL}.cdl")
TIE_SITES = 2
COARSE_BITS = 6
FINE_BITS = 7


def devices():
    try:
        return spice.devices(spice.read(CDL), CELL)
    except spice.SpiceError as error:
        raise DrawError(str(error)) from None


class Side:
    """Draws at x = axis + sign * dx, so that side A (sign -1) and side B (sign +1) are mirror
    images; without an axis it draws at x = dx."""

    def __init__(self, drawing, axis=0.0, sign=1):
        self.drawing = drawing
        self.axis = axis
        self.sign = sign

    def x(self, dx):
        return self.axis + self.sign * dx

    def rect(self, layer, dx0, bottom, dx1, top):
        x0, x1 = sorted((self.x(dx0), self.x(dx1)))
        return self.drawing.rect(layer, x0, bottom, x1, top)

    def square(self, layer, dx, y, size):
        half = size / 2
        return self.rect(layer, dx - half, y - half, dx + half, y + half)

    def contact(self, dx, y):
        return self.square("Cont", dx, y, self.drawing.rules.get("Cnt.a"))


@dataclass
class Band:
    """Heights of one leg array: bars, channel and contacted stripes."""
    bottom_bar: float     # lower edge of the bottom bar
    top_bar: float        # lower edge of the top bar
    pad: float

    @property
    def channel(self):
        return self.top_bar - self.bottom_bar - self.pad

    def stripe(self, bottom):
        return bottom + self.pad / 2


def leg_heights(rules, length, top_bar=None):
    """The bars of an array of legs of the given length. The bottom bar sits as low as the tie
    under the rail and its Metal1 stripe beside the rail allow (M1.e for the rail's long run);
    with top_bar given, the array shares that top bar instead."""
    pad = pad_size(rules)
    gap = rules.get("Gat.d")
    if top_bar is None:
        bottom = max(rules.get("template.psd_rail_half_height") + rules.get("pSD.d"),
                     rules.get("template.tapstrip_half_height") + rules.get("Act.b"),
                     rules.get("template.rail_width") / 2 + rules.get("M1.e") - rules.get("Cnt.c"))
        top_bar = bottom + pad + gap + length + gap
    return Band(bottom_bar=top_bar - gap - length - gap - pad, top_bar=top_bar, pad=pad)


@dataclass
class Group:
    """The legs of one trim bit: count strips under one gate band, contacted beside them."""
    device: str
    gate: str
    count: int
    left: float = 0.0          # first strip's left edge, in the array's own dx
    contact: float = 0.0       # gate contact's centre
    contact_y: float = 0.0


@dataclass
class LegArray:
    """Legs along dx from start, each group followed by its gate contact."""
    rules: object
    groups: list
    width: float
    length: float
    band: Band
    start: float = 0.0
    pitch: float = field(init=False)
    end: float = field(init=False)

    def __post_init__(self):
        rules = self.rules
        self.pitch = self.width + rules.get("Act.b")
        contact_offset = rules.get("Cnt.e") + rules.get("Cnt.a") / 2
        gap = (rules.get("Cnt.e") + rules.get("Cnt.a") + rules.get("Cnt.d") + rules.get("Gat.b")
               + rules.get("Gat.c"))
        edge = self.start + rules.get("Gat.c")
        for group in self.groups:
            group.left = edge
            last_right = edge + (group.count - 1) * self.pitch + self.width
            group.contact = last_right + contact_offset
            edge = last_right + gap
        self.end = self.groups[-1].contact + rules.get("Cnt.a") / 2 + rules.get("Cnt.d")

    def strips(self, group):
        return [group.left + index * self.pitch for index in range(group.count)]

    @property
    def first(self):
        return self.groups[0].left

    @property
    def last(self):
        group = self.groups[-1]
        return self.strips(group)[-1] + self.width

    def draw(self, side, contact_y):
        """Strips, bars, gate bands and gate contacts; contact_y gives each group's contact
        height. Returns the contacted bar stripes' heights."""
        rules = self.rules
        band = self.band
        poly_bottom = band.bottom_bar + band.pad + rules.get("Gat.d")
        poly_top = poly_bottom + self.length
        half_contact = rules.get("Cnt.a") / 2
        enclosure = rules.get("Cnt.d")
        for group in self.groups:
            for left in self.strips(group):
                side.rect("Activ", left, band.bottom_bar, left + self.width, band.top_bar + band.pad)
            side.rect("GatPoly", group.left - rules.get("Gat.c"), poly_bottom,
                      group.contact + half_contact + enclosure, poly_top)
            group.contact_y = contact_y[group.gate]
            Wires(side).contact(group.contact, group.contact_y)
        overhang = (band.pad - self.width) / 2
        for bottom in (band.bottom_bar, band.top_bar):
            side.rect("Activ", self.first - overhang, bottom, self.last + overhang,
                      bottom + band.pad)
            self.bar_contacts(side, bottom)
        return band.stripe(band.bottom_bar), band.stripe(band.top_bar)

    def bar_contacts(self, side, bottom):
        """One contact over every strip, and Metal1 over the row of them."""
        rules = self.rules
        y = bottom + self.band.pad / 2
        half = rules.get("Cnt.a") / 2
        xs = [left + self.width / 2 for group in self.groups for left in self.strips(group)]
        for x in xs:
            side.contact(x, y)
        cap = half + rules.get("M1.c1")
        side.rect("Metal1", xs[0] - cap, y - half, xs[-1] + cap, y + half)


# ---------------------------------------------------------------------------------------------
# Wiring


class Wires:
    """Metal, vias and contacts at dx of one side, with the rule table's widths and
    enclosures. along_x puts a via's or a contact's end caps along x, else along y."""

    def __init__(self, side):
        self.side = side
        rules = self.rules = side.drawing.rules
        self.width = {"Metal1": rules.get("M1.a"), "Metal2": rules.get("M2.a"),
                      "Metal3": rules.get("M3.a")}
        self.area = {"Metal1": rules.get("M1.d"), "Metal2": rules.get("M2.d"),
                     "Metal3": rules.get("M3.d")}
        self.cont = rules.get("Cnt.a")

    def line(self, layer, dx0, y0, dx1, y1, width=None):
        """A straight wire between two centre points, half its width past each."""
        half = (width or self.width[layer]) / 2
        return self.side.rect(layer, min(dx0, dx1) - half, min(y0, y1) - half,
                              max(dx0, dx1) + half, max(y0, y1) + half)

    def box(self, layer, dx, y, half_x, half_y):
        return self.side.rect(layer, dx - half_x, y - half_y, dx + half_x, y + half_y)

    def patch(self, layer, dx, y, half_x, half_y, along_x):
        """A metal pad that grows along its long side until it meets the layer's area."""
        area = self.area[layer]
        if 4 * half_x * half_y < area:
            if along_x:
                half_x = snap_up(area / (4 * half_y))
            else:
                half_y = snap_up(area / (4 * half_x))
        return self.box(layer, dx, y, half_x, half_y)

    def contact(self, dx, y, along_x=True, grow=False):
        """A contact with Metal1 over it, its end caps along x or along y; grow makes a pad that
        stands alone long enough for M1.d."""
        rules = self.rules
        self.side.contact(dx, y)
        half = self.cont / 2
        cap = half + rules.get("M1.c1")
        self.pad("Metal1", dx, y, cap if along_x else half, half if along_x else cap, along_x,
                 grow)

    def pad(self, layer, dx, y, half_x, half_y, along_x, grow):
        if grow:
            return self.patch(layer, dx, y, half_x, half_y, along_x)
        return self.box(layer, dx, y, half_x, half_y)

    def poly_contact(self, dx, y, along_x=True, grow=False):
        rules = self.rules
        self.side.square("GatPoly", dx, y, self.cont + 2 * rules.get("Cnt.d"))
        self.contact(dx, y, along_x, grow)

    def via1(self, dx, y, along_x=True, grow=(), upper_along_x=None):
        """Via1 with its Metal1 and Metal2 pads, their end caps along x or y (the Metal2 pad's
        as upper_along_x says, by default as the Metal1 pad's); grow names the pads that stand
        alone."""
        self.via(("Via1", "V1.a"), ("Metal1", "V1.c1", "V1.c"), ("Metal2", "M2.c1", "M2.c"), dx,
                 y, along_x, grow, upper_along_x)

    def via2(self, dx, y, along_x=True, grow=(), upper_along_x=None):
        """Via2 with its Metal2 and Metal3 pads, as via1."""
        self.via(("Via2", "V2.a"), ("Metal2", "V2.c1", "V2.c"), ("Metal3", "M3.c1", "M3.c"), dx,
                 y, along_x, grow, upper_along_x)

    def via(self, cut, lower, upper, dx, y, along_x, grow, upper_along_x):
        rules = self.rules
        layer, width = cut
        size = rules.get(width)
        self.side.square(layer, dx, y, size)
        for (metal, end, side), along in ((lower, along_x),
                                          (upper, along_x if upper_along_x is None
                                           else upper_along_x)):
            long, short = size / 2 + rules.get(end), size / 2 + rules.get(side)
            self.pad(metal, dx, y, long if along else short, short if along else long, along,
                     metal in grow)

    def drains(self, n_row, n_pad, p_row, p_pad, y, along_x=False):
        """An NMOS pad and the PMOS pad over it joined on Metal2 across the middle rail, from a
        via at y on the NMOS pad's column to one on the PMOS pad's single contact."""
        self.column(n_row, n_pad, to_y=y)
        top = self.column(p_row, p_pad, side_caps=True)[0]
        self.via1(n_pad.x, y, along_x=along_x)
        self.via1(p_pad.x, top)
        self.tail(p_pad.x, top)
        self.line("Metal2", n_pad.x, y, n_pad.x, top)

    def tail(self, dx, y):
        """Metal1 down from a single contact's via, which alone falls short of M1.d."""
        rules = self.rules
        self.line("Metal1", dx, y, dx, y - rules.get("M1.a") - rules.get("M1.b"))

    def column(self, row, element, low=None, high=None, to_y=None, side_caps=False):
        """A pad's contacts, within low and high, with Metal1 over them and on to y = to_y.
        The Metal1 ends past the end contacts along y, or with side_caps along x beside them."""
        ys = row.contact_ys(element, low, high)
        for y in ys:
            self.side.contact(element.x, y)
        first, last = min(ys), max(ys)
        cap = self.cont / 2 + self.rules.get("M1.c1")
        low = first - (self.cont / 2 if side_caps else cap)
        high = last + (self.cont / 2 if side_caps else cap)
        if side_caps:
            for y in (first, last):
                self.box("Metal1", element.x, y, cap, self.cont / 2)
        self.side.rect("Metal1", element.x - self.cont / 2, low, element.x + self.cont / 2, high)
        if to_y is not None:
            self.line("Metal1", element.x, first if to_y < first else last, element.x, to_y)
        return ys


# ---------------------------------------------------------------------------------------------
# Frame and ties


@dataclass
class Frame:
    width: float
    height: float
    rail: float
    vdd_y: float
    site: float


def draw_rails(drawing, sites):
    rules = drawing.rules
    site = rules.get("template.site_width")
    shape = Frame(width=sites * site, height=rules.get("template.site_height"),
                  rail=rules.get("template.rail_width"), vdd_y=rules.get("template.vdd_rail_y"),
                  site=site)
    half = shape.rail / 2
    drawing.rect("prBoundary.boundary", 0.0, 0.0, shape.width, shape.height)
    for y, net in ((0.0, "VSS"), (shape.height, "VSS"), (shape.vdd_y, "VDD")):
        drawing.pin("Metal1", net, Box(0.0, y - half, shape.width, y + half))
    return shape


def tracks(rules, left, right):
    """Routing track centres from left to right."""
    site = rules.get("template.site_width")
    offset = rules.get("template.pin_offset")
    first = int((left - offset) / site + 1 - TOLERANCE)
    x = offset + max(first, 0) * site
    out = []
    while x <= right + TOLERANCE:
        out.append(x)
        x += site
    return out


def tie_strip(drawing, left, right, y):
    """A tie's Activ under a rail with a contact on every track, as gsb_tap2h draws it."""
    rules = drawing.rules
    half = rules.get("template.tapstrip_half_height")
    drawing.rect("Activ", left, y - half, right, y + half)
    inset = rules.get("Cnt.c") + rules.get("Cnt.a") / 2
    for x in tracks(rules, left + inset, right - inset):
        drawing.contact(x, y)


def psd_bands(drawing, left, right, lower=True, upper=True):
    rules = drawing.rules
    if lower:
        drawing.rect("pSD", left, rules.get("template.psd_low_bottom"), right,
                     rules.get("template.psd_low_top"))
    if upper:
        drawing.rect("pSD", left, rules.get("template.psd_high_bottom"), right,
                     rules.get("template.psd_high_top"))


def draw_wells(drawing, shape):
    """The template's NWell band and pSD bands at both tie columns with their n-ties, the pSD
    over both VSS rails and the substrate ties under them."""
    rules = drawing.rules
    well = rules.get("template.nwell_overhang")
    implant = rules.get("template.psd_overhang")
    tie = TIE_SITES * shape.site
    bottom, top = rules.get("template.nwell_bottom"), rules.get("template.nwell_top")
    for left, right in ((0.0, tie), (shape.width - tie, shape.width)):
        drawing.rect("NWell", left - well, bottom, right + well, top)
        psd_bands(drawing, left - implant, right + implant)
        tie_strip(drawing, left, right, shape.vdd_y)
    rail = rules.get("template.psd_rail_half_height")
    for y in (0.0, shape.height):
        drawing.rect("pSD", -implant, y - rail, shape.width + implant, y + rail)
        tie_strip(drawing, 0.0, shape.width, y)


# ---------------------------------------------------------------------------------------------
# Core: the latch, its footers, gating, output latch, clock and trim inverters


@dataclass
class Heights:
    """The core's rows and wiring heights, from the rule table."""
    nmos: float          # NMOS rows stand here
    nmos_top: float      # highest NMOS Activ
    nwell_bottom: float
    nwell_top: float
    pmos: float          # PMOS rows hang from here
    pmos_low: float      # lowest PMOS Activ
    below_rail: float    # highest Metal1 track under the middle rail
    above_rail: float    # lowest Metal1 track over it
    top_row: float       # gate contacts over the PMOS rows
    psd_bottom: float
    psd_top: float


def heights(rules):
    height = rules.get("template.site_height")
    vdd = rules.get("template.vdd_rail_y")
    rail = rules.get("template.rail_width") / 2
    tie = rules.get("template.tapstrip_half_height")
    wire = rules.get("M1.a") / 2
    space = rules.get("M1.b")
    via = rules.get("V1.a") / 2 + rules.get("V1.c")
    nwell_bottom = vdd - tie - rules.get("NW.e")
    nwell_top = height - tie - rules.get("NW.f")
    # The top row's Metal1 runs beside the rail for the whole core (M1.e) and carries vias.
    top_row = height - rail - rules.get("M1.e") - via
    pmos = min(nwell_top - rules.get("NW.c"),
               top_row - rules.get("Cnt.e") - rules.get("Cnt.a") / 2)
    psd_bottom = rules.get("template.psd_high_bottom")
    return Heights(
        nmos=nmos_base(rules), nmos_top=nwell_bottom - rules.get("NW.d"),
        nwell_bottom=nwell_bottom, nwell_top=nwell_top, pmos=pmos,
        pmos_low=psd_bottom + rules.get("pSD.i"),
        below_rail=vdd - rail - space - wire, above_rail=vdd + rail + space + wire,
        top_row=top_row, psd_bottom=psd_bottom,
        psd_top=height - rules.get("template.psd_rail_half_height"))


# Split devices are drawn as one half on each side of the axis, so that the core stays a mirror
# image; their halves are parallel fingers of the CDL's device.
SPLIT = ("MCN", "MCP", "MON", "MOP")
# The equalizer's NMOS is drawn as three fingers, half its width on the axis and a quarter on each
# side of it, so that the strip stays a mirror image and keeps the height of its middle finger.
EQUALIZER = "MEN"
EQUALIZER_SIDE = "MEN.side"
# Side A's discharge device on GA2, drawn for side B as its mirror (MGB5)
DISCHARGE = "MGA5"


def core_sizes(sizes):
    """Finger and length of each device the core draws, in um."""
    out = {}
    for name, size in sizes.items():
        if size["ng"] != 1 or size["m"] != 1:
            continue
        finger = size["w"] / 2 if name in SPLIT else size["w"]
        if name == EQUALIZER:
            finger, side = snap_down(size["w"] / 2), snap_down(size["w"] / 4)
            if abs(finger + 2 * side - size["w"]) > TOLERANCE:
                raise DrawError(f"{CELL}: {name}'s width {size['w']:g} um does not split into fingers "
                                "of a half and two quarters on the grid")
            out[EQUALIZER_SIDE] = (side, size["l"])
        out[name] = (finger, size["l"])
    return out


class Core:
    """Rows of the core. The NMOS strip through the axis holds both footers, the pair, the
    equalizer and both halves of the clock inverter's NMOS; the other rows are drawn for side A
    in dx away from the axis and mirrored for side B."""

    def __init__(self, rules, sizes):
        self.rules = rules
        self.sizes = sizes
        level = self.level = heights(rules)
        space = rules.get("Act.b")
        pad = pad_size(rules)
        items = ["CLKN", "MCN", "VSS", "MHA", "HA", "MFA", "GA", "MNA", "TA", EQUALIZER_SIDE, "TB",
                 EQUALIZER, "TA", EQUALIZER_SIDE, "TB", "MNB", "GB", "MFB", "HB", "MHB", "VSS", "MCN",
                 "CLKN"]
        probe = Row(rules, items, sizes, 0.0, bottom=level.nmos)
        self.nmos = Row(rules, items, sizes, -probe.end / 2, bottom=level.nmos)
        items = ["VDD", "MPA", "TA", "MEP", "TB", "MPB", "VDD"]
        probe = Row(rules, items, sizes, 0.0, top=level.pmos)
        self.pmos = Row(rules, items, sizes, -probe.end / 2, top=level.pmos)
        # Side A's rows, outward from the axis
        vss = -self.nmos.pad("VSS").x
        self.clock = Row(rules, ["VDD", "MCP", "CLKN"], sizes, vss - pad / 2, top=level.pmos)
        start = max(self.nmos.end, self.clock.end) + space
        # GA2's pad carries the discharge device, and the PMOS pad over it widens to match.
        width = self.discharge_pad()
        nand = ["DA", "MGA1", ("GA2", False, width), "MGA2", "VSS", "MBA", "DAN"]
        self.nand_n = Row(rules, nand, sizes, start, bottom=level.nmos)
        nand = ["VDD", "MGA4", ("DA", True, width), "MGA3", "VDD", "MBB", "DAN"]
        self.nand_p = Row(rules, nand, sizes, start, top=level.pmos)
        start = self.nand_n.end + space
        latch = ["VSS", "MSA2", "QN", "MSA1", "VSS", "MON", "Q"]
        self.latch_n = Row(rules, latch, sizes, start, bottom=level.nmos)
        latch = ["QN", "MSA4", ("SA3", False), "MSA3", "VDD", "MOP", "Q"]
        self.latch_p = Row(rules, latch, sizes, start, top=level.pmos)
        self.rows_end = self.latch_n.end
        # The n-tie stands beyond the last gate line, and the NWell island encloses it.
        tie = 2 * rules.get("template.tapstrip_half_height")
        self.tie_left = self.rows_end + rules.get("Gat.d")
        self.tie_right = self.tie_left + max(pad, snap_up(rules.get("Act.d") / tie))
        self.half = self.tie_right + rules.get("NW.e")

    def discharge_pad(self):
        """Width of GA2's pad, on which the discharge device stands turned by 90 degrees. Its gate
        keeps a gate space from the poly lines of MGA1 and MGA2, with the riser to its contact on
        the left and its end cap on the right clear of MGA2's contact."""
        rules = self.rules
        finger = self.sizes[DISCHARGE][0]
        riser = finger / 2 + max(rules.get("Gat.c"), rules.get("Gat.d") + rules.get("Gat.a"))
        head = rules.get("Cnt.a") + 2 * rules.get("Cnt.d")
        cap = finger / 2 + rules.get("Gat.c") + (head - self.sizes["MGA2"][1]) / 2
        # Twice a snapped half keeps the pad's centre on the grid.
        return 2 * snap_up((riser + cap) / 2 + rules.get("Gat.b") - rules.get("Gat.d"))

    def side_rows(self):
        return (self.clock, self.nand_n, self.nand_p, self.latch_n, self.latch_p)

    def draw(self, drawing, axis):
        rules, level = self.rules, self.level
        centre = Side(drawing, axis, 1)
        self.nmos.draw(centre)
        self.pmos.draw(centre)
        for sign in (-1, 1):
            side = Side(drawing, axis, sign)
            for row in self.side_rows():
                row.draw(side)
            tie = rules.get("template.tapstrip_half_height")
            vdd = rules.get("template.vdd_rail_y")
            side.rect("Activ", self.tie_left, vdd - tie, self.tie_right, vdd + tie)
            side.contact((self.tie_left + self.tie_right) / 2, vdd)
        drawing.rect("NWell", axis - self.half, level.nwell_bottom, axis + self.half,
                     level.nwell_top)
        implant = rules.get("NW.c") - rules.get("pSD.c")
        drawing.rect("pSD", axis - self.half + implant, level.psd_bottom,
                     axis + self.half - implant, level.psd_top)
        self.wire(drawing, axis)

    def levels(self):
        """Heights of the wires between the rows."""
        rules, level = self.rules, self.level
        m1 = rules.get("M1.a") + rules.get("M1.b")
        m2 = rules.get("M2.a") + rules.get("M2.b")
        m3 = rules.get("M3.a") + rules.get("M3.b")
        rail = rules.get("template.rail_width") / 2
        via_short = rules.get("V1.a") / 2 + rules.get("V1.c")
        vdd = rules.get("template.vdd_rail_y")
        tallest = max(self.nmos.span(element)[1] for element in self.nmos.elements)
        ha = rail + rules.get("M1.b") + via_short
        ta = ha + 2 * m2
        contact = tallest + rules.get("Cnt.e") + rules.get("Cnt.a") / 2
        # The footer node GA runs lowest, HA above it, both out to the coarse legs.
        return {"GA": ha, "HA": ha + m2, "TA": ta, "QV": ta + m1, "DA": ta + 2 * m1,
                "QN": ta + 3 * m1, "DAN": ta + 4 * m1,
                "cross": contact, "TA3": contact + m3, "TB3": contact - m3,
                "CLKN": vdd - rail - rules.get("M1.e") - rules.get("M1.a") / 2,
                "above": level.above_rail, "top": level.top_row}

    def gate_line(self, side, element, bottom, top):
        side.rect("GatPoly", element.x - element.size / 2, bottom, element.x + element.size / 2,
                  top)

    def wire(self, drawing, axis):
        rules, level = self.rules, self.level
        y = self.levels()
        extension = rules.get("Gat.c")
        n_low = level.nmos - extension
        p_high = level.pmos + extension
        centre = Side(drawing, axis, 1)
        wires = Wires(centre)
        nmos, pmos = self.nmos, self.pmos

        # Axis strips: supplies, the pair's gate lines and the equalizer's gates
        for element in nmos.elements:
            if element.gate:
                continue
            if element.name == "VSS":
                wires.column(nmos, element, to_y=0.0)
        for element in pmos.elements:
            if not element.gate and element.name == "VDD":
                wires.column(pmos, element, to_y=rules.get("template.vdd_rail_y"), side_caps=True)
        # The pair's gates step over the NWell edge from the NMOS row to the narrower PMOS row.
        for n_device, p_device in (("MNA", "MPA"), ("MNB", "MPB")):
            n_gate, p_gate = nmos.gate(n_device), pmos.gate(p_device)
            half = n_gate.size / 2
            self.gate_line(centre, n_gate, n_low, y["above"] + half)
            centre.rect("GatPoly", min(n_gate.x, p_gate.x) - half, y["above"] - half,
                        max(n_gate.x, p_gate.x) + half, y["above"] + half)
            self.gate_line(centre, p_gate, y["above"] - half, p_high)
        # Equalizer: three fingers joined by a poly bar at the contact row
        men = nmos.gate(EQUALIZER)
        fingers = [element for element in nmos.elements if element.gate
                   and element.name in (EQUALIZER, EQUALIZER_SIDE)]
        for finger in fingers:
            self.gate_line(centre, finger, n_low, y["cross"])
        bar = rules.get("Cnt.a") / 2 + rules.get("Cnt.d")
        outer = max(abs(finger.x) + finger.size / 2 for finger in fingers)
        centre.rect("GatPoly", -outer, y["cross"] - bar, outer, y["cross"] + bar)
        wires.poly_contact(men.x, y["cross"])
        wires.line("Metal1", men.x, y["cross"], men.x, y["CLKN"])
        # Inner pads of the equalizer: each joins the outer pad of its net across the axis on
        # Metal2, the two routes each other's image turned by 180 degrees.
        inner_ta, inner_tb = nmos.pad("TA", 1), nmos.pad("TB", 0)
        outer_ta, outer_tb = nmos.pad("TA", 0), nmos.pad("TB", 1)
        joint = snap_up(sum(self.nmos.span(inner_ta)) / 2)
        # Each route's line passes the other's via at a Metal2 space.
        step = snap_up((rules.get("M2.a") / 2 + rules.get("M2.b") + rules.get("V1.a") / 2
                        + rules.get("M2.c1")) / 2)
        for pad, outer_pad, level in ((inner_ta, outer_ta, joint - step), (inner_tb, outer_tb, joint + step)):
            wires.contact(pad.x, joint, along_x=False)
            wires.line("Metal1", pad.x, joint, pad.x, level)
            wires.via1(pad.x, level)
            wires.line("Metal2", pad.x, level, outer_pad.x, level)
        mep = pmos.gate("MEP")
        self.gate_line(centre, mep, pmos.span(mep)[0] - extension, y["top"])
        wires.poly_contact(mep.x, y["top"])
        clock_reach = self.nand_n.gate("MGA1").x
        wires.line("Metal1", -clock_reach, y["top"], clock_reach, y["top"])
        clkn_reach = self.clock.pad("CLKN").x
        wires.line("Metal1", -clkn_reach, y["CLKN"], clkn_reach, y["CLKN"])
        for sign in (-1, 1):
            self.wire_side(drawing, axis, sign)
        self.cross(drawing, axis)

    def wire_side(self, drawing, axis, sign):
        """The wiring of one side that is the same on both, at dx away from the axis."""
        rules, level = self.rules, self.level
        y = self.levels()
        extension = rules.get("Gat.c")
        n_low, p_high = level.nmos - extension, level.pmos + extension
        vdd = rules.get("template.vdd_rail_y")
        side = Side(drawing, axis, sign)
        wires = Wires(side)
        nmos, pmos = self.nmos, self.pmos

        def mirrored(row, element):
            """An element of a row through the axis, at its dx on this side."""
            return Element(element.name, element.gate, abs(element.x), element.size,
                           element.height, element.contacts)

        def own(row, name, gate=False):
            """The outermost element of that name on this side."""
            items = [e for e in row.elements if e.gate == gate and e.name in name
                     and sign * e.x > 0]
            return mirrored(row, max(items, key=lambda e: abs(e.x)))

        # The pair's drains: Metal2 from the NMOS pad to the PMOS pad
        drain_n, drain_p = own(nmos, ("TA", "TB")), own(pmos, ("TA", "TB"))
        cont, space = rules.get("Cnt.a"), rules.get("M1.b")
        top = y["cross"] - cont / 2 - space + rules.get("Cnt.c")
        wires.column(nmos, drain_n, high=top, side_caps=True)
        p_ys = wires.column(pmos, drain_p, side_caps=True)
        wires.via1(drain_n.x, y["TA"], along_x=False)
        wires.via1(drain_p.x, min(p_ys), along_x=False)
        wires.line("Metal2", drain_n.x, y["TA"], drain_n.x, min(p_ys))
        wires.line("Metal2", drain_n.x, min(p_ys), drain_p.x, min(p_ys))

        # The pair's gate: contacted under the middle rail, with a stack to Metal3
        gate = own(nmos, ("MNA", "MNB"), gate=True)
        wires.poly_contact(gate.x, y["cross"], along_x=False, grow=True)
        wires.via1(gate.x, y["cross"], along_x=False, grow=("Metal2",))
        wires.via2(gate.x, y["cross"], along_x=False)

        # Footer node: Metal2 along the bottom, out of the core
        foot = own(nmos, ("GA", "GB"))
        wires.column(nmos, foot)
        wires.via1(foot.x, y["GA"])
        wires.line("Metal2", foot.x, y["GA"], self.half, y["GA"])
        for net, level_key in ((("HA", "HB"), "HA"),):
            pad = own(nmos, net)
            wires.column(nmos, pad)
            wires.via1(pad.x, y[level_key])
            wires.line("Metal2", pad.x, y[level_key], self.half, y[level_key])

        # Footer gates at VDD, joined over the middle rail and contacted between them
        weak, strong = own(nmos, ("MFA", "MFB"), gate=True), own(nmos, ("MHA", "MHB"), gate=True)
        poly = rules.get("Cnt.a") + 2 * rules.get("Cnt.d")
        for footer in (weak, strong):
            self.gate_line(side, footer, n_low, y["above"] + poly / 2)
        side.rect("GatPoly", weak.x - weak.size / 2, y["above"] - poly / 2,
                  strong.x + strong.size / 2, y["above"] + poly / 2)
        middle = snap_up((weak.x + strong.x) / 2)
        wires.contact(middle, y["above"], along_x=False)
        wires.line("Metal1", middle, vdd, middle, y["above"])

        # Clock inverter half: CLK on the top row, CLKN under the rail and on Metal2
        clock_gate = own(nmos, ("MCN",), gate=True)
        self.gate_line(side, clock_gate, n_low, y["top"])
        wires.poly_contact(clock_gate.x, y["top"])
        clock = self.clock
        wires.drains(nmos, own(nmos, ("CLKN",)), clock, clock.pad("CLKN"), y["CLKN"],
                     along_x=True)
        wires.column(clock, clock.pad("VDD"), to_y=vdd, side_caps=True)

        # Gating NAND and its inverter
        nand_n, nand_p = self.nand_n, self.nand_p
        for device in ("MGA1", "MGA2", "MBA"):
            self.gate_line(side, nand_n.gate(device), n_low, p_high)
        wires.poly_contact(nand_n.gate("MGA1").x, y["top"])
        data = nand_n.gate("MGA2")
        wires.poly_contact(data.x, y["TA"])
        wires.via1(data.x, y["TA"], grow=("Metal1",))
        wires.line("Metal2", drain_n.x, y["TA"], data.x, y["TA"])
        self.discharge(side, own(nmos, ("CLKN",)))
        wires.column(nand_n, nand_n.pad("VSS"), to_y=0.0)
        for pad in [e for e in nand_p.elements if not e.gate and e.name == "VDD"]:
            wires.column(nand_p, pad, to_y=vdd, side_caps=True)
        da_n, da_p = nand_n.pad("DA"), nand_p.pad("DA")
        wires.column(nand_n, da_n, to_y=y["DA"])
        da_p_y = wires.column(nand_p, da_p, side_caps=True)[0]
        # The inverter's gate is contacted under the rail, clear of both neighbours' columns.
        inverter = nand_n.gate("MBA")
        wires.poly_contact(inverter.x, y["CLKN"])
        wires.via1(da_n.x, y["DA"], along_x=False)
        wires.via1(da_n.x, y["CLKN"])
        wires.line("Metal1", da_n.x, y["CLKN"], inverter.x, y["CLKN"])
        wires.line("Metal2", da_n.x, y["DA"], da_n.x, da_p_y)
        wires.line("Metal2", da_n.x, da_p_y, da_p.x, da_p_y)
        wires.via1(da_p.x, da_p_y)
        wires.tail(da_p.x, da_p_y)
        dan_n = nand_n.pad("DAN")
        wires.drains(nand_n, dan_n, nand_p, nand_p.pad("DAN"), y["DAN"])

        # NOR latch and the output inverter's half
        latch_n, latch_p = self.latch_n, self.latch_p
        for device in ("MSA2", "MSA1", "MON"):
            self.gate_line(side, latch_n.gate(device), n_low, p_high)
        wires.column(latch_n, latch_n.pad("VSS", 0), to_y=0.0)
        wires.column(latch_n, latch_n.pad("VSS", 1), to_y=0.0)
        wires.column(latch_p, latch_p.pad("VDD"), to_y=vdd, side_caps=True)
        set_gate = latch_n.gate("MSA1")
        wires.poly_contact(set_gate.x, y["DAN"])
        wires.line("Metal1", dan_n.x, y["DAN"], set_gate.x, y["DAN"])
        out_n, out_p = latch_n.pad("QN"), latch_p.pad("QN")
        wires.column(latch_n, out_n, to_y=y["QN"])
        out_p_y = wires.column(latch_p, out_p, side_caps=True)[0]
        wires.line("Metal1", out_n.x, y["QV"], out_p.x, y["QV"])
        wires.via1(out_p.x, y["QV"])
        wires.via1(out_p.x, out_p_y)
        wires.tail(out_p.x, out_p_y)
        wires.line("Metal2", out_p.x, y["QV"], out_p.x, y["top"])
        # The buffer's gate is contacted at both heights on both sides, so that the contacts
        # stay mirror images; cross() joins each to QN where that side needs it.
        buffer = latch_n.gate("MON")
        wires.poly_contact(buffer.x, y["QN"])
        wires.poly_contact(buffer.x, y["top"])
        reset_gate = latch_n.gate("MSA2")
        wires.poly_contact(reset_gate.x, y["top"])
        wires.drains(latch_n, latch_n.pad("Q"), latch_p, latch_p.pad("Q"), y["QV"])

    def discharge(self, side, clkn):
        """The discharge device on GA2's pad. A strip rises from the pad under a horizontal gate to
        a VSS pad, which Metal1 takes down to the rail. The gate's riser passes the VSS pad to a
        contact at DAN's height, where CLKN comes on Metal1 from the clock inverter's drain
        between DA's via and DA's line to MBA."""
        rules, level = self.rules, self.level
        y = self.levels()
        wires = Wires(side)
        finger, length = self.sizes[DISCHARGE]
        pad = pad_size(rules)
        space, cap = rules.get("Gat.d"), rules.get("Gat.c")
        drain = self.nand_n.pad("GA2")
        riser = drain.x - drain.size / 2 - space + rules.get("Gat.b")
        edge = riser + rules.get("Gat.a")
        left = max(edge + space, riser + cap)
        right = left + finger
        gate = level.nmos + drain.height + space
        source = gate + length + space
        side.rect("Activ", left, gate - space, right, source)
        side.rect("Activ", left, source, left + pad, source + pad)
        side.rect("GatPoly", riser, gate, right + cap, gate + length)
        side.rect("GatPoly", riser, gate, edge, y["DAN"])
        contact = riser + (rules.get("Cnt.a") + 2 * rules.get("Cnt.d")) / 2
        wires.poly_contact(contact, y["DAN"])
        wires.line("Metal1", clkn.x, y["DAN"], contact, y["DAN"])
        tap = left + pad / 2
        wires.contact(tap, source + pad / 2, along_x=False)
        wires.line("Metal1", tap, source + pad / 2, tap, 0.0)

    def metal3_levels(self):
        """Metal3 tracks over the core: QN, QI and Q along the top, then the trim lines."""
        rules = self.rules
        pitch = rules.get("M3.a") + rules.get("M3.b")
        top = self.level.top_row
        cross = self.levels()["cross"]
        # The trim lines lie in pairs above and below the cross-coupling, so that both routes
        # meet a trim line at the same distance; TRIMN runs only beyond the core.
        trim = [cross + sign * distance * pitch for distance in (2, 3, 4) for sign in (-1, 1)]
        trimn = [cross + distance * pitch for distance in (-1, 0, 1, 5, 6, 7)]
        return {"QN": top, "QI": top - pitch, "Q": top - 2 * pitch, "trim": trim,
                "trimn": trimn}

    def cross(self, drawing, axis):
        """Wiring that differs between the sides or crosses the axis."""
        rules = self.rules
        y = self.levels()
        m3 = self.metal3_levels()
        centre = Wires(Side(drawing, axis, 1))
        drain = self.nmos.pad("TB", 1).x
        gate = self.nmos.gate("MNB").x
        # Cross-coupling: each drain on Metal3 to the other side's gate contact. The two routes
        # are each other's image turned by 180 degrees about the contact row.
        for sign, level in ((-1, "TA3"), (1, "TB3")):
            centre.via2(sign * drain, y[level])
            centre.line("Metal3", sign * drain, y[level], -sign * gate, y[level])
            centre.line("Metal3", -sign * gate, y[level], -sign * gate, y["cross"])
        # QN from side A to the set gates of side B, QI from side B to side A
        latch_n, latch_p = self.latch_n, self.latch_p
        out = latch_p.pad("QN").x
        reset_gate, buffer = latch_n.gate("MSA2").x, latch_n.gate("MON").x
        # The landing of each Metal3 route clears the other node's Via2 on Metal2.
        stack = rules.get("M2.d") / (2 * rules.get("M2.a"))
        landing = snap_up(out + rules.get("V2.a") / 2 + rules.get("V2.c1") + rules.get("M2.b")
                          + stack)
        for sign, level in ((-1, "QN"), (1, "QI")):
            side = Wires(Side(drawing, axis, -sign))
            side.line("Metal1", reset_gate, self.level.top_row, landing, self.level.top_row)
            side.via1(landing, self.level.top_row, grow=("Metal2",))
            side.via2(landing, self.level.top_row)
            centre.via2(sign * out, m3[level])
            centre.line("Metal3", sign * out, m3[level], -sign * landing, m3[level])
            centre.line("Metal3", -sign * landing, m3[level], -sign * landing, m3["QN"])
        side_a, side_b = Wires(Side(drawing, axis, -1)), Wires(Side(drawing, axis, 1))
        side_a.line("Metal1", latch_n.pad("QN").x, y["QN"], buffer, y["QN"])
        side_a.contact(buffer, self.level.top_row, grow=True)
        side_b.contact(buffer, y["QN"], grow=True)
        side_b.line("Metal1", landing, self.level.top_row, buffer, self.level.top_row)
        # Q: both halves of the output inverter on Metal3
        q = latch_n.pad("Q").x
        for sign in (-1, 1):
            centre.via2(sign * q, m3["Q"], along_x=False)
        centre.line("Metal3", -q, m3["Q"], q, m3["Q"])


class TrimInverters:
    """The inverters of the coarse trim, in a row at the right end in the core's rows: NMOS under
    the middle rail, PMOS over it. Each takes TRIM[k] down a Metal2 stub to a contact over its
    source, and sends TRIMNk from its drains' Metal2 column on Metal3."""

    def __init__(self, rules, sizes, start):
        self.rules = rules
        self.level = heights(rules)
        self.rows = []
        for bit in range(COARSE_BITS):
            n = Row(rules, ["VSS", f"MIN{bit}", f"TRIMN{bit}"], sizes, start, bottom=self.level.nmos)
            p = Row(rules, ["VDD", f"MIP{bit}", f"TRIMN{bit}"], sizes, start, top=self.level.pmos)
            self.rows.append((bit, n, p))
            start = n.end + rules.get("Act.b")
        self.start = self.rows[0][1].start
        self.end = self.rows[-1][1].end

    def draw(self, drawing, tie, core_levels, trim_tracks, trimn_tracks):
        """The rows, their NWell and pSD up to the tie column at x = tie, and their wiring;
        trim_tracks and trimn_tracks give each bit's Metal3 heights."""
        rules, level = self.rules, self.level
        drawing.rect("NWell", self.start - rules.get("NW.c"), level.nwell_bottom, tie,
                     level.nwell_top)
        drawing.rect("pSD", self.start - rules.get("pSD.c"), level.psd_bottom, tie, level.psd_top)
        side = Side(drawing)
        wires = Wires(side)
        extension = rules.get("Gat.c")
        poly = rules.get("Cnt.a") + 2 * rules.get("Cnt.d")
        vdd = rules.get("template.vdd_rail_y")
        feed = core_levels["DAN"]
        for bit, n, p in self.rows:
            n.draw(side)
            p.draw(side)
            gate, source, drain = n.gate(f"MIN{bit}"), n.pad("VSS"), n.pad(f"TRIMN{bit}")
            side.rect("GatPoly", gate.x - gate.size / 2, level.nmos - extension,
                      gate.x + gate.size / 2, level.pmos + extension)
            # Input over the source, clear of the drains' column
            side.rect("GatPoly", source.x - poly / 2, feed - poly / 2, gate.x + gate.size / 2,
                      feed + poly / 2)
            wires.contact(source.x, feed)
            wires.via1(source.x, feed, grow=("Metal1",))
            wires.line("Metal2", source.x, feed, source.x, trim_tracks[bit])
            wires.via2(source.x, trim_tracks[bit])
            wires.column(n, source, to_y=0.0)
            wires.column(p, p.pad("VDD"), to_y=vdd, side_caps=True)
            # Output: both drains on Metal2, then Metal3 toward the legs
            wires.drains(n, drain, p, p.pad(f"TRIMN{bit}"), min(trimn_tracks.values()))
            wires.via2(drain.x, trimn_tracks[bit])


# ---------------------------------------------------------------------------------------------
# Placement


def fine_groups(sizes):
    names = [f"MFI{bit}" for bit in range(FINE_BITS)]
    return [Group(name, f"TRIM[{bit + COARSE_BITS}]", sizes[name]["m"])
            for bit, name in reversed(list(enumerate(names)))]


def coarse_groups(sizes, side):
    """Coarse legs of one side, from the core outward, largest first."""
    prefix, gate = ("MCA", "TRIM[{}]") if side == "A" else ("MCB", "TRIMN{}")
    return [Group(f"{prefix}{bit}", gate.format(bit), sizes[f"{prefix}{bit}"]["m"])
            for bit in reversed(range(COARSE_BITS))]


def check_legs(sizes, groups):
    widths = {sizes[group.device]["w"] for group in groups}
    lengths = {sizes[group.device]["l"] for group in groups}
    if len(widths) != 1 or len(lengths) != 1:
        raise DrawError(f"{CELL}: the legs of one array differ in size")
    if any(sizes[group.device]["ng"] != 1 for group in groups):
        raise DrawError(f"{CELL}: a trim leg has more than one finger")
    return widths.pop(), lengths.pop()


def pin_track(rules, x, taken):
    """The routing track nearest x whose Metal2 clears every x in taken."""
    site = rules.get("template.site_width")
    offset = rules.get("template.pin_offset")
    reach = rules.get("M2.a") + rules.get("M2.b")
    base = offset + round((x - offset) / site) * site
    for step in (0, 1, -1, 2, -2):
        track = base + step * site
        if all(abs(track - other) >= reach - TOLERANCE for other in taken):
            return track
    raise DrawError(f"{CELL}: no free track near x = {x:.3f} um")


@dataclass
class Placement:
    fine: LegArray
    core: Core
    arrays: dict          # side name to its coarse legs, in dx from the axis
    axis: float
    inverters: TrimInverters
    sites: int
    fine_band: Band
    coarse_band: Band


def place(rules):
    """Placement from the left: tie column, fine legs, coarse legs A, core, coarse legs B, the
    trim inverters and the right tie column. The axis lies on a multiple of half a site, so
    that the ties' contacts on the routing tracks are mirror images about it."""
    sizes = devices()
    site = rules.get("template.site_width")
    well = rules.get("template.nwell_overhang")
    tie = TIE_SITES * site
    pad = pad_size(rules)
    nwell_space = rules.get("NW.d") + rules.get("NW.c")
    fine = fine_groups(sizes)
    fine_width, fine_length = check_legs(sizes, fine)
    side_a, side_b = coarse_groups(sizes, "A"), coarse_groups(sizes, "B")
    coarse_width, coarse_length = check_legs(sizes, side_a + side_b)
    coarse_band = leg_heights(rules, coarse_length)
    fine_band = leg_heights(rules, fine_length, top_bar=coarse_band.top_bar)
    start = tie + well + rules.get("NW.d") + (pad - fine_width) / 2 - rules.get("Gat.c")
    fine_array = LegArray(rules, fine, fine_width, fine_length, fine_band, start=snap_up(start))
    core = Core(rules, core_sizes(sizes))
    legs_start = snap_up(core.half + rules.get("NW.d") + (pad - coarse_width) / 2
                         - rules.get("Gat.c"))
    arrays = {}
    for name, groups in (("A", side_a), ("B", side_b)):
        arrays[name] = LegArray(rules, groups, coarse_width, coarse_length, coarse_band,
                                start=legs_start)
    half_site = site / 2
    # The fine legs' last pin may take a Metal1 track between the two arrays.
    reach = (fine_array.end + rules.get("Gat.b") + rules.get("M1.a") + rules.get("M1.b")
             + arrays["A"].end)
    axis = int(reach / half_site + 1 - TOLERANCE) * half_site
    inverters = TrimInverters(rules, core_sizes(sizes),
                              snap_up(axis + arrays["B"].end + nwell_space))
    sites = int((inverters.end + nwell_space + tie) / site + 1 - TOLERANCE)
    return Placement(fine_array, core, arrays, axis, inverters, sites, fine_band, coarse_band)


def mirror_window(rules):
    """The x-range, in um, whose device layers are mirror images about its middle: both coarse
    leg arrays and the core between them."""
    placement = place(rules)
    reach = placement.arrays["A"].end
    return placement.axis - reach, placement.axis + reach


def draw(drawing, params):
    rules = drawing.rules
    placement = place(rules)
    fine_array, core, arrays = placement.fine, placement.core, placement.arrays
    axis, inverters, sites = placement.axis, placement.inverters, placement.sites
    fine_band, coarse_band = placement.fine_band, placement.coarse_band
    fine = fine_array.groups
    shape = draw_rails(drawing, sites)
    draw_wells(drawing, shape)
    core.draw(drawing, axis)

    # Gate contacts of the legs, one height a bit
    tracks = core.metal3_levels()
    contact_levels = tracks["trimn"]
    coarse_y = {}
    for bit in range(COARSE_BITS):
        coarse_y[f"TRIM[{bit}]"] = coarse_y[f"TRIMN{bit}"] = contact_levels[bit]
    fine_y = snap_up(fine_band.bottom_bar + fine_band.pad + rules.get("Gat.d") + rules.get(
        "Cnt.d") + rules.get("Cnt.a") / 2 + rules.get("M1.a") + rules.get("M1.b"))
    fine_array.draw(Side(drawing), {group.gate: fine_y for group in fine})
    for name, sign in (("A", -1), ("B", 1)):
        arrays[name].draw(Side(drawing, axis, sign), coarse_y)

    trim_tracks = {bit: tracks["trim"][bit] for bit in range(COARSE_BITS)}
    trimn_tracks = {bit: contact_levels[bit] for bit in range(COARSE_BITS)}
    inverters.draw(drawing, shape.width - TIE_SITES * shape.site, core.levels(), trim_tracks,
                   trimn_tracks)
    wire_legs(drawing, core, arrays, axis, fine_array, fine_band, coarse_band, trim_tracks,
              trimn_tracks, fine_y, inverters)
    return shape


def wire_legs(drawing, core, arrays, axis, fine_array, fine_band, coarse_band, trim_tracks,
              trimn_tracks, fine_y, inverters):
    """The legs' bars to the core, their gates to the trim lines, and the trim pins."""
    rules = drawing.rules
    y = core.levels()
    m2_half = rules.get("M2.a") / 2
    top_stripe = coarse_band.stripe(coarse_band.top_bar)
    # Footer nodes: GA from the bottom bar, HA down from the top bar, at the legs' inner end
    for name, sign in (("A", -1), ("B", 1)):
        array = arrays[name]
        wires = Wires(Side(drawing, axis, sign))
        inner = array.first + array.width / 2
        wires.via1(inner, y["GA"])
        wires.line("Metal2", core.half, y["GA"], inner, y["GA"])
        wires.via1(inner, top_stripe, along_x=False)
        wires.line("Metal2", inner, top_stripe, inner, y["HA"])
        wires.line("Metal2", core.half, y["HA"], inner, y["HA"])
    # Fine legs: sources to VSS, drains on the top bar joined to side A's
    plain = Wires(Side(drawing))
    overhang = (fine_band.pad - fine_array.width) / 2
    fine_stripe = fine_band.stripe(fine_band.bottom_bar)
    drawing.rect("Metal1", fine_array.first - overhang, 0.0, fine_array.last + overhang,
                 fine_stripe + rules.get("Cnt.a") / 2)
    a_outer = axis - (arrays["A"].last + arrays["A"].width / 2)
    fine_right = fine_array.last + fine_array.width / 2
    plain.line("Metal1", fine_right, top_stripe, a_outer, top_stripe)
    # Fine pins beside their contacts
    taken = []
    for group in fine_array.groups:
        track = pin_track(rules, group.contact, taken)
        taken.append(track)
        plain.line("Metal1", group.contact, fine_y, track, fine_y)
        plain.via1(track, fine_y, upper_along_x=False)
        plain.tail(track, fine_y)
        reach = rules.get("M1.a") + rules.get("M1.b")
        drawing.pin("Metal2", group.gate, Box(track - m2_half, fine_y - 2 * reach,
                                             track + m2_half, fine_y + 2 * reach))
    # Coarse legs of side A: a pin on a stub from each contact to its TRIM line
    side_a = Side(drawing, axis, -1)
    for group in arrays["A"].groups:
        bit = int(group.gate[5:-1])
        x = side_a.x(group.contact)
        track = pin_track(rules, x, taken)
        taken.append(track)
        plain.line("Metal1", x, group.contact_y, track, group.contact_y)
        plain.via1(track, group.contact_y, upper_along_x=False)
        plain.tail(track, group.contact_y)
        plain.via2(track, trim_tracks[bit], along_x=False, upper_along_x=True)
        reach = rules.get("M1.a") + rules.get("M1.b")
        low = min(group.contact_y - reach, trim_tracks[bit] - m2_half)
        high = max(group.contact_y + reach, trim_tracks[bit] + m2_half)
        drawing.pin("Metal2", group.gate, Box(track - m2_half, low, track + m2_half, high))
        end = inverters.rows[bit][1].pad("VSS").x
        plain.line("Metal3", track, trim_tracks[bit], end, trim_tracks[bit])
    # Coarse legs of side B: each contact on the TRIMN line from its inverter
    side_b = Side(drawing, axis, 1)
    for group in arrays["B"].groups:
        bit = int(group.gate[5:])
        x = side_b.x(group.contact)
        plain.via1(x, group.contact_y, grow=("Metal1", "Metal2"))
        plain.via2(x, group.contact_y)
        drain = inverters.rows[bit][1].pad(f"TRIMN{bit}").x
        plain.line("Metal3", x, trimn_tracks[bit], drain, trimn_tracks[bit])
    # CLK on side A beside the footers, Q on side B beyond the output inverter
    pitch = rules.get("M2.a") + rules.get("M2.b")
    bottom = y["TA"] + pitch
    nmos = core.nmos
    clock_x = (nmos.gate("MNA").x + nmos.pad("CLKN").x) / 2
    # A pin shape on each side keeps the wiring beside TA and TB mirror images.
    offset = pin_track(rules, axis + clock_x, [axis + nmos.gate("MNA").x,
                                               axis + nmos.pad("CLKN").x]) - axis
    for track in (axis + offset, axis - offset):
        plain.via1(track, core.level.top_row)
        drawing.pin("Metal2", "CLK", Box(track - m2_half, bottom, track + m2_half,
                                         core.level.top_row + m2_half))
    q_column = axis + core.latch_n.pad("Q").x
    inner = axis + arrays["B"].first + arrays["B"].width / 2
    track = pin_track(rules, (q_column + axis + core.half) / 2, [q_column, inner])
    level = core.metal3_levels()["Q"]
    plain.line("Metal3", q_column, level, track, level)
    plain.via2(track, level, along_x=False, upper_along_x=True)
    drawing.pin("Metal2", "Q", Box(track - m2_half, bottom, track + m2_half, level + m2_half))


# ---------------------------------------------------------------------------------------------
# Device rows of the core


@dataclass
class Element:
    name: str            # a pad's net, or a gate's device
    gate: bool
    x: float             # centre, in the row's dx
    size: float          # pad width or gate length
    height: float        # Activ height
    contacts: bool = True


class Row:
    """Pads and gates along dx from start at one gap from pad to gate, NMOS rows standing on
    bottom and PMOS rows hanging from top. items name pads (nets), gates (devices of sizes),
    contactless pads as (net, False) and wider pads as (net, contacts, width); sizes gives each
    device's finger and length."""

    def __init__(self, rules, items, sizes, start, bottom=None, top=None):
        self.rules = rules
        pad = pad_size(rules)
        gap = rules.get("Gat.d")
        elements = []
        for item in items:
            name, contacts, width = item, True, pad
            if isinstance(item, tuple):
                name, contacts, width = item if len(item) == 3 else (*item, pad)
            if name in sizes:
                finger, length = sizes[name]
                elements.append(Element(name, True, 0.0, length, finger))
            else:
                elements.append(Element(name, False, 0.0, width, pad, contacts))
        edge = start
        for index, element in enumerate(elements):
            if index:
                edge += gap
            element.x = edge + element.size / 2
            edge += element.size
            if not element.gate:
                beside = [elements[i] for i in (index - 1, index + 1) if 0 <= i < len(elements)]
                element.height = max([pad] + [other.height for other in beside if other.gate])
        self.elements = elements
        self.start, self.end = start, edge
        self.bottom, self.top = bottom, top

    def span(self, element):
        """Activ bottom and top of an element."""
        if self.bottom is not None:
            return self.bottom, self.bottom + element.height
        return self.top - element.height, self.top

    def pad(self, net, occurrence=0):
        return [e for e in self.elements if not e.gate and e.name == net][occurrence]

    def gate(self, device, occurrence=0):
        return [e for e in self.elements if e.gate and e.name == device][occurrence]

    def draw(self, side):
        rules = self.rules
        extension = rules.get("Gat.c")
        for index, element in enumerate(self.elements):
            low, high = self.span(element)
            if element.gate:
                left = self.elements[index - 1].x + self.elements[index - 1].size / 2
                right = self.elements[index + 1].x - self.elements[index + 1].size / 2
                side.rect("Activ", left, low, right, high)
                side.rect("GatPoly", element.x - element.size / 2, low - extension,
                          element.x + element.size / 2, high + extension)
            else:
                side.rect("Activ", element.x - element.size / 2, low, element.x + element.size / 2,
                          high)

    def contact_ys(self, element, low=None, high=None):
        """Contact centres of a pad, within low and high when given."""
        rules = self.rules
        bottom, top = self.span(element)
        bottom = max(bottom, low) if low is not None else bottom
        top = min(top, high) if high is not None else top
        size, space, enclosure = rules.get("Cnt.a"), rules.get("Cnt.b"), rules.get("Cnt.c")
        first = bottom + enclosure + size / 2
        last = top - enclosure - size / 2
        if last < first - TOLERANCE:
            raise DrawError(f"{CELL}: no room for a contact in pad {element.name}")
        count = int((last - first + TOLERANCE) // (size + space)) + 1
        if count == 1:
            return [snap_down((first + last) / 2)]
        step = snap_down((last - first) / (count - 1))
        return [first + index * step for index in range(count)]

