"""Rules check: every row of the rule table proved against the kit's own KLayout DRC deck.

Each kit rule row is drawn twice, once at its value and once a grid step past it on its side,
in the net context that the rule needs. Template rows are drawn at their value only, in a frame
between kit cells. The kit's deck (main and extra rules) runs on both drawings, and every marker
is mapped back to its row by the place of the structure that it falls in.
"""
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import cells
from .draw import DBU, Box, Drawing, kit_file, kit_layers, nm
from .rules import GRID

# Structures sit in square slots; every shape stays at least a margin inside its slot, and no
# rule reaches across the space between two slots.
SLOT = 10.0
COLUMNS = 10
# The latch-up rows reach 20 um, so they sit in a band far from every other tie.
LATCHUP_SLOT = 50.0
LATCHUP_BAND = -80.0
# Sizes of the shapes around a structure, well clear of every limit that they meet. They do
# not come from the table, so that a wrong row shows only in its own structure.
WIDE = 0.5
LONG = 2.0
TIE = 0.5
TIE_PSD = 0.9
CONTACT = 0.16
CONTACT_METAL = 0.1

DECK_TIMEOUT = 900
DECKS = {"main": "KLayout DRC run for tables 'main' completed",
         "sg13g2_maximal": "KLayout DRC run for maximum ruleSet completed"}
VALUE_KINDS = ("polygon", "edge-pair", "edge", "box")

KIT_CELLS_GDS = ("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
LEFT_NEIGHBOUR = "sg13g2_nand2_1"
RIGHT_NEIGHBOUR = "sg13g2_fill_1"


class CheckError(Exception):
    """A deck that did not run or a report that cannot be read; the message is one line."""


class Pen:
    """Draws into one slot of a drawing, in um from the slot's lower left corner."""

    def __init__(self, drawing, x, y):
        self.drawing = drawing
        self.x = x
        self.y = y

    def rect(self, layer, left, bottom, right, top):
        return self.drawing.rect(layer, self.x + left, self.y + bottom,
                                 self.x + right, self.y + top)

    def ptap(self, x, y):
        """Substrate tie: P+ Activ in pSD with a contact, centred at (x, y)."""
        self.rect("Activ", x - TIE / 2, y - TIE / 2, x + TIE / 2, y + TIE / 2)
        self.rect("pSD", x - TIE_PSD / 2, y - TIE_PSD / 2, x + TIE_PSD / 2, y + TIE_PSD / 2)
        self.contact(x - CONTACT / 2, y - CONTACT / 2)

    def ntap(self, x, y):
        """Well tie: N+ Activ with a contact, centred at (x, y); the caller draws the NWell."""
        self.rect("Activ", x - TIE / 2, y - TIE / 2, x + TIE / 2, y + TIE / 2)
        self.contact(x - CONTACT / 2, y - CONTACT / 2)

    def contact(self, left, bottom, size=CONTACT):
        """A contact with Metal1 around it on every side."""
        self.rect("Cont", left, bottom, left + size, bottom + size)
        self.rect("Metal1", left - CONTACT_METAL, bottom - CONTACT_METAL,
                  left + size + CONTACT_METAL, bottom + size + CONTACT_METAL)

    def nmos(self, gate_left, length, extension=0.4):
        """An NFET with a 1 um channel across a 2 um Activ, and its substrate tie."""
        self.rect("Activ", 2.5, 3.5, 4.5, 4.5)
        self.rect("GatPoly", gate_left, 3.5 - extension, gate_left + length, 4.5 + 0.4)
        self.ptap(7.5, 4.0)

    def pmos(self, gate_left, length):
        """A PFET in its NWell with pSD around it, and the well's tie."""
        self.rect("NWell", 1.0, 2.75, 9.0, 5.25)
        self.rect("Activ", 2.5, 3.5, 4.5, 4.5)
        self.rect("pSD", 2.0, 3.0, 5.0, 5.0)
        self.rect("GatPoly", gate_left, 3.1, gate_left + length, 4.9)
        self.ntap(7.5, 4.0)


# Kit rule structures. Each draws the rule's figure d (a width, space, enclosure, extension or
# distance, in um) or, for an area, a rectangle of sides (w, h). Wells stay under 3 um across in
# one direction, because the deck derives a buried layer from wider wells and its NBL rules
# would then fire on the ties.

def line(layer, tie=False):
    """One line of width d, with a substrate tie for Activ."""
    def draw(pen, d):
        pen.rect(layer, 3.0, 2.0, 3.0 + d, 6.0)
        if tie:
            pen.ptap(7.5, 4.0)
    return draw


def pair(layer, width, length, tie=False):
    """Two lines of the given width and length, d apart."""
    def draw(pen, d):
        pen.rect(layer, 3.0 - width, 3.0, 3.0, 3.0 + length)
        pen.rect(layer, 3.0 + d, 3.0, 3.0 + d + width, 3.0 + length)
        if tie:
            pen.ptap(7.5, 4.0)
    return draw


def patch(layer, tie=False):
    """A rectangle of sides w and h."""
    def draw(pen, w, h):
        pen.rect(layer, 3.0, 3.0, 3.0 + w, 3.0 + h)
        if tie:
            pen.ptap(7.5, 4.0)
    return draw


def nwell_space(pen, d):
    # Both wells carry a tie, joined in Metal1, so that they are one net (NW.b1 is the rule
    # for wells on two nets).
    pen.rect("NWell", 1.5, 2.75, 4.0, 5.25)
    pen.rect("NWell", 4.0 + d, 2.75, 6.5 + d, 5.25)
    for x in (2.5, 5.5 + d):
        pen.ntap(x, 4.0)
    pen.rect("Metal1", 2.32, 3.82, 5.68 + d, 4.18)


def nwell_enclosure_pactiv(pen, d):
    pen.rect("NWell", 1.0, 2.75, 8.0, 5.25)
    pen.rect("Activ", 7.0 - d, 3.5, 8.0 - d, 4.5)
    pen.rect("pSD", 6.8 - d, 3.3, 8.0 - d + 0.2, 4.7)
    pen.ntap(2.5, 4.0)


def nwell_space_nactiv(pen, d):
    pen.rect("NWell", 2.5, 1.0, 5.0, 7.0)
    pen.rect("Activ", 5.0 + d, 3.5, 6.0 + d, 4.5)
    pen.ptap(8.0, 4.0)


def nwell_enclosure_ntap(pen, d):
    pen.rect("NWell", 1.0, 2.75, 7.0, 5.25)
    pen.ntap(6.75 - d, 4.0)


def nwell_space_ptap(pen, d):
    pen.rect("NWell", 2.5, 1.0, 5.0, 7.0)
    pen.rect("Activ", 5.0 + d, 3.75, 5.5 + d, 4.25)
    pen.rect("pSD", 4.9 + d, 3.65, 5.6 + d, 4.35)


def nfet_length(pen, d):
    pen.nmos(3.5, d)


def pfet_length(pen, d):
    pen.pmos(3.5, d)


def gatpoly_extension(pen, d):
    pen.nmos(3.35, 0.3, extension=d)


def gatpoly_space_activ(pen, d):
    pen.rect("Activ", 2.0, 3.0, 3.0, 4.0)
    pen.rect("GatPoly", 3.0 + d, 2.5, 3.3 + d, 4.5)
    pen.ptap(7.0, 4.0)


def psd_enclosure_nwell(pen, d):
    pen.rect("NWell", 1.0, 2.75, 8.0, 5.25)
    pen.rect("Activ", 3.0, 3.5, 4.0, 4.5)
    pen.rect("pSD", 2.5, 3.0, 4.0 + d, 5.0)
    pen.ntap(6.5, 4.0)


def psd_enclosure_pwell(pen, d):
    pen.rect("Activ", 3.0, 3.5, 4.0, 4.5)
    pen.rect("pSD", 2.5, 3.0, 4.0 + d, 5.0)


def psd_space_nactiv(pen, d):
    pen.rect("Activ", 2.0, 3.5, 3.0, 4.5)
    pen.rect("pSD", 3.0 + d, 3.0, 4.0 + d, 5.0)
    pen.ptap(7.5, 4.0)


def psd_space_ntap(pen, d):
    pen.rect("NWell", 1.0, 2.75, 8.0, 5.25)
    pen.rect("Activ", 3.0, 3.5, 3.5, 4.5)
    pen.rect("pSD", 3.5 + d, 3.0, 4.5 + d, 5.0)


def psd_enclosure_pgate(pen, d):
    pen.rect("NWell", 1.0, 2.75, 9.0, 5.75)
    pen.rect("Activ", 2.5, 3.5, 4.5, 4.5)
    pen.rect("pSD", 2.0, 3.5 - d, 5.0, 5.3)
    pen.rect("GatPoly", 3.435, 3.1, 3.565, 4.9)
    pen.ntap(7.5, 4.0)


def psd_space_ngate(pen, d):
    pen.rect("Activ", 2.5, 3.5, 4.5, 4.5)
    pen.rect("GatPoly", 3.435, 3.1, 3.565, 4.9)
    # The pSD below the channel holds the structure's substrate tie.
    pen.rect("pSD", 2.0, 1.5, 5.0, 3.5 - d)
    pen.rect("Activ", 3.25, 1.8, 3.75, 2.3)


def psd_tie(pen):
    """P+ Activ and pSD that carry the contact of a contact structure."""
    pen.rect("Activ", 3.0, 3.0, 4.5, 4.0)
    pen.rect("pSD", 2.7, 2.7, 4.8, 4.3)


def contact_width(pen, d):
    psd_tie(pen)
    pen.contact(3.4, 3.4, size=d)


def contact_space(pen, d):
    psd_tie(pen)
    pen.rect("Cont", 3.3, 3.42, 3.46, 3.58)
    pen.rect("Cont", 3.46 + d, 3.42, 3.62 + d, 3.58)
    pen.rect("Metal1", 3.2, 3.3, 3.72 + d, 3.7)


def contact_activ_enclosure(pen, d):
    psd_tie(pen)
    pen.contact(3.0 + d, 3.42)


def contact_gatpoly_enclosure(pen, d):
    pen.rect("GatPoly", 3.0, 3.0, 3.6, 3.6)
    pen.contact(3.0 + d, 3.22)


def gate_contact_space_activ(pen, d):
    # The contact sits on the gate line itself, 0.3 um wide, so that no GatPoly edge faces
    # the Activ edge and Gat.d cannot fire instead.
    top = 4.5 + d + 0.16 + 0.07
    pen.rect("Activ", 2.5, 3.5, 4.5, 4.5)
    pen.rect("GatPoly", 3.35, 3.1, 3.65, top)
    pen.contact(3.42, 4.5 + d)
    pen.ptap(7.5, 4.0)


def contact_space_gate(pen, d):
    pen.nmos(3.5, 0.13)
    pen.contact(3.63 + d, 3.92)


def psd_space_ncontact(pen, d):
    # An abutted tie: N+ Activ on the left, pSD over the right part of the same Activ.
    pen.rect("Activ", 2.0, 3.5, 4.0, 4.5)
    pen.contact(2.6, 3.92)
    pen.rect("pSD", 2.76 + d, 3.2, 4.3, 4.8)


def psd_overlap_pcontact(pen, d):
    pen.rect("Activ", 2.0, 3.5, 4.0, 4.5)
    pen.contact(2.6, 3.92)
    pen.rect("pSD", 1.7, 3.2, 2.76 + d, 4.8)


def metal1_endcap(pen, d):
    psd_tie(pen)
    pen.rect("Cont", 3.42, 3.42, 3.58, 3.58)
    pen.rect("Metal1", 3.42, 3.42 - d, 3.58, 4.08)


def metal1_wide_space(pen, d):
    pen.rect("Metal1", 2.0, 3.0, 2.4, 5.0)
    pen.rect("Metal1", 2.4 + d, 3.0, 2.56 + d, 5.0)


def via_width(via, lower, upper):
    """One via of side d between two metal squares."""
    def draw(pen, d):
        pen.rect(lower, 3.0, 3.0, 3.6, 3.6)
        pen.rect(upper, 3.0, 3.0, 3.6, 3.6)
        pen.rect(via, 3.2, 3.2, 3.2 + d, 3.2 + d)
    return draw


def via_space(via, lower, upper):
    """Two vias d apart between two metal plates."""
    def draw(pen, d):
        pen.rect(lower, 3.0, 3.0, 4.0, 3.6)
        pen.rect(upper, 3.0, 3.0, 4.0, 3.6)
        pen.rect(via, 3.2, 3.2, 3.39, 3.39)
        pen.rect(via, 3.39 + d, 3.2, 3.58 + d, 3.39)
    return draw


def via_enclosure(via, metal, other):
    """A via that metal encloses by d on the left and by 0.05 um below and to the right."""
    def draw(pen, d):
        pen.rect(via, 3.2, 3.2, 3.39, 3.39)
        pen.rect(metal, 3.2 - d, 3.15, 3.44, 3.99)
        pen.rect(other, 3.0, 3.0, 3.6, 3.6)
    return draw


def via_endcap(via, metal, other, side):
    """A via at the end of a metal line: the enclosure side on both sides, and d at the end."""
    def draw(pen, d):
        pen.rect(via, 3.2, 3.2, 3.39, 3.39)
        pen.rect(metal, 3.2 - side, 3.2 - d, 3.39 + side, 3.99)
        pen.rect(other, 3.0, 3.0, 3.6, 3.6)
    return draw


def pactiv_to_ntap(pen, d):
    # LU.a holds every part of the P+ Activ within reach of the tie, so d runs to its far edge.
    pen.rect("NWell", 1.0, 2.75, 3.0 + d, 5.25)
    pen.ntap(2.25, 4.0)
    pen.rect("Activ", 2.0 + d, 3.75, 2.5 + d, 4.25)
    pen.rect("pSD", 1.8 + d, 3.55, 2.7 + d, 4.45)


def nactiv_to_ptap(pen, d):
    # The deck's LU.b flags an N+ Activ that no part of the grown tie reaches, so d runs to its
    # near edge.
    pen.ptap(2.25, 4.0)
    pen.rect("Activ", 2.5 + d, 3.75, 3.0 + d, 4.25)


@dataclass(frozen=True)
class Recipe:
    draw: object
    # Other kit rules whose own definition flags the same past structure; each has its own row.
    also: tuple = ()
    latchup: bool = False


RECIPES = {
    "NW.a": Recipe(line("NWell")),
    "NW.b": Recipe(nwell_space),
    "NW.c": Recipe(nwell_enclosure_pactiv),
    "NW.d": Recipe(nwell_space_nactiv),
    "NW.e": Recipe(nwell_enclosure_ntap),
    "NW.f": Recipe(nwell_space_ptap),
    "Act.a": Recipe(line("Activ", tie=True)),
    "Act.b": Recipe(pair("Activ", WIDE, LONG, tie=True)),
    "Act.d": Recipe(patch("Activ", tie=True)),
    "Gat.a": Recipe(line("GatPoly")),
    "Gat.a1": Recipe(nfet_length, also=("Gat.a",)),
    "Gat.a2": Recipe(pfet_length, also=("Gat.a",)),
    "Gat.b": Recipe(pair("GatPoly", 0.3, 3.0)),
    "Gat.c": Recipe(gatpoly_extension),
    "Gat.d": Recipe(gatpoly_space_activ),
    "Gat.e": Recipe(patch("GatPoly")),
    "pSD.a": Recipe(line("pSD")),
    "pSD.b": Recipe(pair("pSD", WIDE, LONG)),
    "pSD.c": Recipe(psd_enclosure_nwell),
    "pSD.c1": Recipe(psd_enclosure_pwell),
    "pSD.d": Recipe(psd_space_nactiv),
    "pSD.d1": Recipe(psd_space_ntap),
    "pSD.i": Recipe(psd_enclosure_pgate),
    "pSD.j": Recipe(psd_space_ngate),
    "pSD.k": Recipe(patch("pSD")),
    "Cnt.a": Recipe(contact_width),
    "Cnt.b": Recipe(contact_space),
    "Cnt.c": Recipe(contact_activ_enclosure),
    "Cnt.d": Recipe(contact_gatpoly_enclosure),
    "Cnt.e": Recipe(gate_contact_space_activ),
    "Cnt.f": Recipe(contact_space_gate),
    "Cnt.g1": Recipe(psd_space_ncontact),
    "Cnt.g2": Recipe(psd_overlap_pcontact),
    "M1.a": Recipe(line("Metal1")),
    "M1.b": Recipe(pair("Metal1", 0.16, 0.8)),
    "M1.c1": Recipe(metal1_endcap),
    "M1.d": Recipe(patch("Metal1")),
    "M1.e": Recipe(metal1_wide_space),
    "V1.a": Recipe(via_width("Via1", "Metal1", "Metal2")),
    "V1.b": Recipe(via_space("Via1", "Metal1", "Metal2")),
    "V1.c": Recipe(via_enclosure("Via1", "Metal1", "Metal2"), also=("V1.c1",)),
    "V1.c1": Recipe(via_endcap("Via1", "Metal1", "Metal2", side=0.01)),
    "M2.a": Recipe(line("Metal2")),
    "M2.b": Recipe(pair("Metal2", 0.2, 0.8)),
    "M2.c": Recipe(via_enclosure("Via1", "Metal2", "Metal1")),
    "M2.c1": Recipe(via_endcap("Via1", "Metal2", "Metal1", side=0.005)),
    "M2.d": Recipe(patch("Metal2")),
    "V2.a": Recipe(via_width("Via2", "Metal2", "Metal3")),
    "V2.b": Recipe(via_space("Via2", "Metal2", "Metal3")),
    "V2.c": Recipe(via_enclosure("Via2", "Metal2", "Metal3"), also=("V2.c1",)),
    "V2.c1": Recipe(via_endcap("Via2", "Metal2", "Metal3", side=0.005)),
    "M3.a": Recipe(line("Metal3")),
    "M3.b": Recipe(pair("Metal3", 0.2, 0.8)),
    "M3.c": Recipe(via_enclosure("Via2", "Metal3", "Metal2")),
    "M3.c1": Recipe(via_endcap("Via2", "Metal3", "Metal2", side=0.005)),
    "M3.d": Recipe(patch("Metal3")),
    "LU.a": Recipe(pactiv_to_ntap, latchup=True),
    "LU.b": Recipe(nactiv_to_ptap, latchup=True),
}


def area_sides(area):
    """Sides (w, h) of a rectangle on the grid with exactly this area, as square as possible."""
    squares = round(area / (GRID * GRID))
    if abs(squares * GRID * GRID - area) > 1e-9 or squares < 1:
        raise CheckError(f"area {area} um2 is not a whole number of grid squares")
    side = int(squares ** 0.5)
    while side > 0 and squares % side:
        side -= 1
    return side * GRID, squares // side * GRID


# Template rows: features that the frame of gsb_tap2h does not draw itself, each at its value,
# in the lower half of the frame.

def keepout_activ(drawing, rules, width):
    bottom = rules.get("template.tapstrip_half_height") + rules.get("template.tapstrip_keepout")
    edge = rules.get("template.edge_activ")
    drawing.rect("Activ", edge, bottom, width - edge, bottom + WIDE)


def edge_activ(drawing, rules, width):
    edge = rules.get("template.edge_activ")
    drawing.rect("Activ", edge, 0.6, width - edge, 0.6 + WIDE)


def edge_gatpoly(drawing, rules, width):
    edge = rules.get("template.edge_gatpoly")
    drawing.rect("GatPoly", edge, 0.6, width - edge, 0.6 + WIDE)


def edge_metal1(drawing, rules, width):
    edge = rules.get("template.edge_metal1")
    drawing.rect("Metal1", edge, 0.8, width - edge, 0.8 + WIDE)


def pin_tracks(drawing, rules, width):
    offset = rules.get("template.pin_offset")
    half = rules.get("M2.a") / 2
    for x in (offset, width - offset):
        drawing.rect("Metal2", x - half, 0.5, x + half, 0.5 + LONG / 2)


TEMPLATE_FEATURES = {
    "template.tapstrip_keepout": keepout_activ,
    "template.edge_activ": edge_activ,
    "template.edge_gatpoly": edge_gatpoly,
    "template.edge_metal1": edge_metal1,
    "template.pin_offset": pin_tracks,
}


@dataclass
class Structure:
    row: object
    slot: Box
    past: bool              # drawn a step past the value as well

    def figure(self, past):
        """The figure drawn: a length in um, or the sides of a rectangle for an area."""
        row = self.row
        step = GRID if row.side == "max" else -GRID
        if row.kind == "area":
            w, h = area_sides(row.value)
            return (w, h + step) if past else (w, h)
        return row.value + step if past else row.value


@dataclass
class Marker:
    rule: str
    box: Box


@dataclass
class RowResult:
    row: object
    verdict: str            # pass, FAIL
    detail: str = ""


@dataclass
class Outcome:
    rows: list = field(default_factory=list)
    stray: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.stray and all(result.verdict == "pass" for result in self.rows)

    def lines(self):
        text = []
        for result in self.rows:
            row = result.row
            line = f"{row.key:32} {row.rule:8} {row.side:3} {row.value:8.3f}  {result.verdict}"
            text.append(line + (f"  {result.detail}" if result.detail else ""))
        for marker in self.stray:
            text.append(f"marker of {marker.rule} at {marker.box.left:.3f},{marker.box.bottom:.3f} "
                        f"lies in no structure")
        failed = sum(result.verdict != "pass" for result in self.rows)
        text.append(f"rules check: {len(self.rows)} rows, {len(self.rows) - failed} pass, "
                    f"{failed} fail, {len(self.stray)} stray markers: "
                    f"{'PASS' if self.passed else 'FAIL'}")
        return text


def place(table):
    """One slot for every row; latch-up rows in their own band."""
    structures = []
    normal = latchup = 0
    for row in table:
        recipe = None if row.kind == "template" else RECIPES.get(row.rule)
        if recipe is not None and recipe.latchup:
            x, y, size = latchup * LATCHUP_SLOT, LATCHUP_BAND, LATCHUP_SLOT
            latchup += 1
        else:
            x, y, size = (normal % COLUMNS) * SLOT, (normal // COLUMNS) * SLOT, SLOT
            normal += 1
        structures.append(Structure(row=row, slot=Box(x, y, x + size, y + size),
                                    past=row.kind != "template"))
    return structures


def kit_cells(target):
    """The two kit neighbours, copied into the check's layout for this run."""
    path = kit_file(*KIT_CELLS_GDS)
    source = db.Layout()
    try:
        source.read(str(path))
    except RuntimeError:
        raise CheckError(f"{path}: cannot read the kit's cells") from None
    copies = {}
    for name in (LEFT_NEIGHBOUR, RIGHT_NEIGHBOUR):
        cell = source.cell(name)
        if cell is None:
            raise CheckError(f"{path}: no cell {name}")
        copy = target.layout.create_cell(name)
        copy.copy_tree(cell)
        copies[name] = copy
    return copies


def template_frame(rules, row, layers):
    """gsb_tap2h's frame drawn from this table, with the row's own feature."""
    tap = cells.kind("tap2h").layout_module()
    drawing = Drawing("frame_" + row.key.split(".", 1)[1], rules, layers)
    shape = tap.draw(drawing, {})
    feature = TEMPLATE_FEATURES.get(row.key)
    if feature is not None:
        feature(drawing, rules, shape.width)
    return drawing, shape


def cell_width(drawing, cell):
    """A kit cell's width: the extent of its tap strips, which run from one edge to the other."""
    return cell.bbox_per_layer(drawing.index("Activ")).width() * DBU


def draw_template(target, structure, rules, neighbours):
    """Kit cells on both sides of the frame, each stacked two high as a pair of rows gives them."""
    drawing, shape = template_frame(rules, structure.row, target.layers)
    frame = target.layout.create_cell(drawing.name)
    frame.copy_tree(drawing.cell)
    left = neighbours[LEFT_NEIGHBOUR]
    right = neighbours[RIGHT_NEIGHBOUR]
    x = structure.slot.left + 1.5
    y = structure.slot.bottom + 1.0
    frame_x = x + cell_width(target, left)
    right_x = frame_x + shape.width
    target.cell.insert(db.CellInstArray(frame.cell_index(), db.Trans(nm(frame_x), nm(y))))
    # The upper kit row is flipped about the frame's middle rail.
    top = y + 2 * rules.get("template.vdd_rail_y")
    for cell, cell_x in ((left, x), (right, right_x)):
        target.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(cell_x), nm(y))))
        target.cell.insert(db.CellInstArray(cell.cell_index(),
                                            db.Trans(db.Trans.M0, nm(cell_x), nm(top))))


def draw(structures, rules, past):
    """All structures of one kind (at value or past it) in one drawing."""
    layers = kit_layers()
    target = Drawing("gsb_rules_past" if past else "gsb_rules_at", rules, layers)
    neighbours = None
    for structure in structures:
        if past and not structure.past:
            continue
        if structure.row.kind == "template":
            if neighbours is None:
                neighbours = kit_cells(target)
            draw_template(target, structure, rules, neighbours)
            continue
        recipe = RECIPES.get(structure.row.rule)
        if recipe is None:
            continue
        pen = Pen(target, structure.slot.left, structure.slot.bottom)
        figure = structure.figure(past)
        if structure.row.kind == "area":
            recipe.draw(pen, *figure)
        else:
            recipe.draw(pen, figure)
    return target


def deck_command(gds, run_dir):
    script = kit_file("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    if not script.is_file():
        raise CheckError(f"{script}: the kit's DRC runner is missing")
    # Density is a rule over whole windows of a chip; it has no row in the table.
    return [sys.executable, str(script), f"--path={gds}", f"--run_dir={run_dir}", "--no_density",
            f"--topcell={Path(gds).stem}"]


def start_deck(gds, run_dir):
    # A report left by an earlier run must not be read as this run's.
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = open(run_dir / "run_drc.out", "w")
    try:
        return subprocess.Popen(deck_command(gds, run_dir), stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ))
    except OSError as error:
        raise CheckError(f"cannot start the kit's DRC runner ({error.strerror})") from None
    finally:
        log.close()


def finish_deck(process, gds, run_dir):
    """Wait for one deck run; its report, once both decks have logged their end."""
    try:
        process.wait(timeout=DECK_TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        raise CheckError(f"the kit's deck on {gds} did not end within {DECK_TIMEOUT} s") from None
    return run_report(gds, run_dir)


def run_report(gds, run_dir):
    run_dir = Path(run_dir)
    stem = Path(gds).stem
    for deck, ending in DECKS.items():
        log = run_dir / f"{stem}_{stem}_{deck}.log"
        try:
            text = log.read_text(errors="replace")
        except OSError:
            raise CheckError(f"{log}: the {deck} deck left no log") from None
        if ending not in text:
            raise CheckError(f"{log}: the {deck} deck did not finish")
    report = run_dir / f"{stem}_{stem}_full.lyrdb"
    if not report.is_file():
        raise CheckError(f"{report}: the kit's deck wrote no report")
    return report


def parse_box(text, report):
    kind, _, coordinates = text.partition(":")
    if kind.strip() not in VALUE_KINDS:
        raise CheckError(f"{report}: cannot read marker value {text[:60]!r}")
    numbers = []
    # Points are x,y pairs; ';' parts them, '/' or '|' parts the two edges of an edge pair.
    for pair in re.sub(r"[()|/]", ";", coordinates).split(";"):
        if not pair.strip():
            continue
        try:
            x, y = (float(value) for value in pair.split(","))
        except ValueError:
            raise CheckError(f"{report}: cannot read marker value {text[:60]!r}") from None
        numbers.append((x, y))
    if not numbers:
        raise CheckError(f"{report}: marker value {text[:60]!r} has no point")
    xs = [x for x, _ in numbers]
    ys = [y for _, y in numbers]
    return Box(min(xs), min(ys), max(xs), max(ys))


def read_report(report):
    """The deck's rule names and its markers; anything unreadable raises CheckError."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"{report}: cannot read the report ({error})") from None
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise CheckError(f"{report}: the report has no categories or no items")
    rules = {category.findtext("name") for category in categories.iter("category")}
    markers = []
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in rules:
            raise CheckError(f"{report}: a marker of rule {name!r}, which the deck does not define")
        values = [value.text or "" for value in item.iter("value")]
        if not values:
            raise CheckError(f"{report}: a marker of {name} has no value")
        boxes = [parse_box(value, report) for value in values]
        markers.append(Marker(rule=name, box=Box(min(b.left for b in boxes),
                                                 min(b.bottom for b in boxes),
                                                 max(b.right for b in boxes),
                                                 max(b.top for b in boxes))))
    return rules, markers


def slot_of(structures, marker):
    x, y = marker.box.center_x, marker.box.center_y
    for structure in structures:
        slot = structure.slot
        if slot.left <= x < slot.right and slot.bottom <= y < slot.top:
            return structure
    return None


def judge(structures, at_report, past_report):
    """Verdict of every row, and the markers that lie in no structure, from the two reports."""
    outcome = Outcome()
    found = {}
    known = set()
    for name, (rules, markers) in (("at", at_report), ("past", past_report)):
        known |= rules
        for marker in markers:
            structure = slot_of(structures, marker)
            if structure is None or (name == "past" and not structure.past):
                outcome.stray.append(marker)
                continue
            found.setdefault((structure.row.key, name), set()).add(marker.rule)
    for structure in structures:
        row = structure.row
        at = found.get((row.key, "at"), set())
        past = found.get((row.key, "past"), set())
        if row.rule not in known:
            outcome.rows.append(RowResult(row, "FAIL", f"the kit's deck has no rule {row.rule}"))
            continue
        if structure.past and row.rule not in RECIPES:
            outcome.rows.append(RowResult(row, "FAIL", f"no structure is drawn for {row.rule}"))
            continue
        if at:
            flagged = ", ".join(sorted(at))
            outcome.rows.append(RowResult(row, "FAIL", f"at value flagged by {flagged}"))
            continue
        if not structure.past:
            bound = f"clean beside kit cells; {row.rule} bounds it"
            outcome.rows.append(RowResult(row, "pass", bound))
            continue
        expected = {row.rule, *RECIPES[row.rule].also}
        if past == expected:
            also = sorted(expected - {row.rule})
            outcome.rows.append(RowResult(row, "pass", f"with {', '.join(also)}" if also else ""))
            continue
        problems = []
        if row.rule not in past:
            problems.append(f"past value not flagged by {row.rule}")
        missing = sorted(expected - past - {row.rule})
        if missing:
            problems.append(f"not flagged by {', '.join(missing)}")
        extra = sorted(past - expected)
        if extra:
            problems.append(f"flagged by {', '.join(extra)}")
        outcome.rows.append(RowResult(row, "FAIL", "; ".join(problems)))
    return outcome


def check(table, run_dir):
    """Draw, run the deck on both drawings side by side, and judge every row."""
    structures = place(table)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    drawings = {}
    for past in (False, True):
        name = "past" if past else "at"
        gds = run_dir / f"gsb_rules_{name}.gds"
        draw(structures, table, past).write(gds)
        drawings[name] = gds
    processes = {}
    try:
        for name, gds in drawings.items():
            processes[name] = start_deck(gds, run_dir / name)
        reports = {name: read_report(finish_deck(processes[name], gds, run_dir / name))
                   for name, gds in drawings.items()}
    finally:
        for process in processes.values():
            if process.poll() is None:
                process.kill()
                process.wait()
    return judge(structures, reports["at"], reports["past"])
