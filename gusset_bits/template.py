"""The double-height frame: boundary, rails, NWell band and pSD bands of two kit rows."""
from dataclasses import dataclass

from .draw import Box


@dataclass(frozen=True)
class Frame:
    width: float
    height: float
    rail: float           # rail width
    vdd_y: float          # middle rail centre

    @property
    def axis(self):
        return self.width / 2

    def vss_low(self):
        return Box(0.0, -self.rail / 2, self.width, self.rail / 2)

    def vss_high(self):
        return Box(0.0, self.height - self.rail / 2, self.width, self.height + self.rail / 2)

    def vdd(self):
        return Box(0.0, self.vdd_y - self.rail / 2, self.width, self.vdd_y + self.rail / 2)


def frame(rules, sites):
    return Frame(width=sites * rules.get("template.site_width"),
                 height=rules.get("template.site_height"),
                 rail=rules.get("template.rail_width"),
                 vdd_y=rules.get("template.vdd_rail_y"))


def draw_frame(drawing, sites):
    """Boundary, the three rails with their pins, and the NWell band; returns the Frame."""
    rules = drawing.rules
    shape = frame(rules, sites)
    drawing.rect("prBoundary.boundary", 0.0, 0.0, shape.width, shape.height)
    drawing.pin("Metal1", "VSS", shape.vss_low())
    drawing.pin("Metal1", "VSS", shape.vss_high())
    drawing.pin("Metal1", "VDD", shape.vdd())
    overhang = rules.get("template.nwell_overhang")
    drawing.rect("NWell", -overhang, rules.get("template.nwell_bottom"),
                 shape.width + overhang, rules.get("template.nwell_top"))
    return shape


def draw_psd_bands(drawing, shape):
    """pSD over both PMOS bands and both VSS rails, past each side as the kit's cells draw it.

    Every kit cell carries pSD over its VSS rail for its tie strip. A tapless cell draws the
    same piece, since a sg13g2_fill_1 standing alone between two cells without it leaves a
    rail piece under the area of pSD.k."""
    rules = drawing.rules
    overhang = rules.get("template.psd_overhang")
    drawing.rect("pSD", -overhang, rules.get("template.psd_low_bottom"),
                 shape.width + overhang, rules.get("template.psd_low_top"))
    drawing.rect("pSD", -overhang, rules.get("template.psd_high_bottom"),
                 shape.width + overhang, rules.get("template.psd_high_top"))
    rail = rules.get("template.psd_rail_half_height")
    for y in (0.0, shape.height):
        drawing.rect("pSD", -overhang, y - rail, shape.width + overhang, y + rail)

