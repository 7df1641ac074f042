"""gsb_pufcell_1: PUF bit, a cross-coupled pair read through a PMOS transfer gate onto LBL.

With two fingers each half holds one finger of every device, the Q side (N1, P1, PT) left of the
vertical axis and the QB side (N2, P2, dummy PD) its mirror image. The gate lines run through both
halves. The cross-coupling is drawn in the lower half and turned by 180 degrees, with Q and QB
exchanged, into the upper half, so that both nodes get the same wiring.
"""
from dataclasses import dataclass

from gusset_bits.draw import (TOLERANCE, Box, DrawError, contacts_half, pad_size, snap_up, strip,
                              strip_pitch, supply_pad, via_box)
from gusset_bits.template import draw_frame, draw_psd_bands


@dataclass
class Plan:
    """Positions of the lower half, in um, from the rule table and the device sizes."""
    sites: int
    axis: float
    pitch: float       # pad centre to pad centre across one gate
    finger: float      # finger width
    length: float
    nmos_y: float      # NMOS strip centre
    pmos_y: float      # PMOS strip centre
    qb_route_y: float  # QB's wire from the NMOS drain to its gate contact
    gate_contact_y: float
    q_route_y: float   # Q's wire from the PMOS drain to its gate contact
    word_line_y: float  # RWL_N contact above the PMOS strip


def plan(rules, params):
    length = params["l"]
    finger = params["w"] / params["fingers"]
    pitch = strip_pitch(rules, finger, length)
    pad = pad_size(rules)
    pad_height = max(pad, finger)
    site = rules.get("template.site_width")
    span = 4 * pitch + pad + 2 * rules.get("template.edge_activ")
    # One site more than the devices need leaves room on Metal2 between LBL and Q for RWL_N's pin,
    # which a router can reach only there.
    sites = int(span / site - TOLERANCE) + 2
    axis = sites * site / 2

    cont = rules.get("Cnt.a")
    m1_width = rules.get("M1.a")
    m1_space = rules.get("M1.b")
    m1_end = rules.get("M1.c1")
    via_enclosed = rules.get("V1.a") + 2 * rules.get("V1.c")
    pmos_via_rise = max(via_enclosed / 2, contacts_half(rules, pad_height))
    word_via_rise = max(via_enclosed / 2, contacts_half(rules, pad))

    # NMOS strip clear of the kit's tap strip and of the pSD over it, which a kit cell in the
    # row below brings up to the rail band's edge.
    nmos_bottom = rules.get("template.tapstrip_half_height") + rules.get("template.tapstrip_keepout")
    nmos_channel = rules.get("template.psd_rail_half_height") + rules.get("pSD.j")
    nmos_y = max(nmos_bottom + pad_height / 2, nmos_channel + finger / 2)
    # PMOS strip as high as the RWL_N contact and via above it and the pSD enclosure of its gates
    # allow. The via's Metal1 clears the rail and the PMOS strip's via pads by M1.b.
    rail_bottom = rules.get("template.vdd_rail_y") - rules.get("template.rail_width") / 2
    word_line_top = rail_bottom - m1_space - word_via_rise
    word_line_rise = max(pad_height / 2 + rules.get("Gat.d") + pad / 2,
                         pmos_via_rise + m1_space + word_via_rise)
    pmos_y = min(word_line_top - word_line_rise,
                 rules.get("template.psd_low_top") - rules.get("pSD.i") - finger / 2,
                 rules.get("template.psd_low_top") - rules.get("pSD.c") - pad_height / 2)

    # Stack in the gap: QB wire, gate contacts, Q wire; each wire clears the contact pads by M1.b.
    contact_pad_half = cont / 2 + m1_end
    wire_half = m1_width / 2
    drain_pad_top = nmos_y + max(via_enclosed / 2, contacts_half(rules, pad_height) + m1_end)
    qb_route_y = drain_pad_top + m1_space + wire_half
    gate_contact_y = qb_route_y + wire_half + m1_space + contact_pad_half
    gate_contact_y = max(gate_contact_y, nmos_y + pad_height / 2 + rules.get("Gat.d") + pad / 2)
    q_route_y = gate_contact_y + contact_pad_half + m1_space + wire_half
    pmos_pad_bottom = pmos_y - max(via_enclosed / 2, contacts_half(rules, pad_height) + m1_end)
    if q_route_y + wire_half + m1_space > pmos_pad_bottom + TOLERANCE:
        raise DrawError(f"--w {params['w']} leaves no room between the NMOS and PMOS strips")
    if pmos_y - pad_height / 2 < rules.get("template.nwell_bottom") + rules.get("NW.c") - TOLERANCE:
        raise DrawError(f"--w {params['w']} gives a PMOS strip that leaves the NWell band")
    word_line_y = pmos_y + word_line_rise
    return Plan(sites=sites, axis=axis, pitch=pitch, finger=finger, length=length,
                nmos_y=nmos_y, pmos_y=pmos_y, qb_route_y=qb_route_y,
                gate_contact_y=gate_contact_y, q_route_y=q_route_y, word_line_y=word_line_y)


class Halves:
    """Draws a lower-half box in either half: the upper half is the lower one flipped about
    the middle rail (mirror) or turned by 180 degrees about the cell centre (turn)."""

    def __init__(self, drawing, axis, height):
        self.drawing = drawing
        self.axis = axis
        self.height = height

    def mirror(self, layer, box, upper):
        if upper:
            box = Box(box.left, self.height - box.top, box.right, self.height - box.bottom)
        return self.drawing.box(layer, box)

    def turn(self, layer, box, upper):
        if upper:
            box = Box(2 * self.axis - box.right, self.height - box.top,
                      2 * self.axis - box.left, self.height - box.bottom)
        return self.drawing.box(layer, box)


def contact_pad(rules, x, y, horizontal):
    """Metal1 over one contact, with its end caps along x or along y."""
    half = rules.get("Cnt.a") / 2
    end = half + rules.get("M1.c1")
    if horizontal:
        return Box(x - end, y - half, x + end, y + half)
    return Box(x - half, y - end, x + half, y + end)


def via_pad(rules, x, y, pad_height, x_to=None, length=False, toward=None):
    """Metal1 under a Via1 over a pad's contact column, end caps along x; x_to widens it
    to a second via. With length, it grows toward x = toward until it has the area of M1.d."""
    half = rules.get("V1.a") / 2
    rise = max(half + rules.get("V1.c"), contacts_half(rules, pad_height))
    x_to = x if x_to is None else x_to
    box = Box(min(x, x_to) - half - rules.get("V1.c1"), y - rise,
              max(x, x_to) + half + rules.get("V1.c1"), y + rise)
    if length:
        grow = max(0.0, snap_up(rules.get("M1.d") / (2 * rise)) - (box.right - box.left))
        if toward > x:
            box = Box(box.left, box.bottom, box.right + grow, box.top)
        else:
            box = Box(box.left - grow, box.bottom, box.right, box.top)
    return box


def wire(rules, x0, y0, x1, y1, width_rule="M1.a", end_rule="M1.c1"):
    """A straight wire between two centre points, reaching end caps past both."""
    half = rules.get(width_rule) / 2
    end = half + rules.get(end_rule) if end_rule else half
    if y0 == y1:
        return Box(min(x0, x1) - end, y0 - half, max(x0, x1) + end, y0 + half)
    return Box(x0 - half, min(y0, y1) - end, x0 + half, max(y0, y1) + end)


def draw(drawing, params):
    rules = drawing.rules
    if params["fingers"] not in (1, 2):
        raise DrawError(f"--fingers {params['fingers']}: the mirrored style draws 1 or 2 fingers")
    place = plan(rules, params)
    shape = draw_frame(drawing, place.sites)
    draw_psd_bands(drawing, shape)
    halves = Halves(drawing, place.axis, shape.height)
    both = params["fingers"] == 2
    uppers = (False, True) if both else (False,)
    pad = pad_size(rules)
    pad_height = max(pad, place.finger)
    axis, pitch, height = place.axis, place.pitch, shape.height

    # Transistor strips: NMOS Q | VSS | QB, PMOS LBL | Q | VDD | QB | VSS.
    for upper in uppers:
        flip = (lambda y: height - y) if upper else (lambda y: y)
        strip(drawing, axis - pitch - pad / 2, flip(place.nmos_y), place.finger, place.length, 2)
        strip(drawing, axis - 2 * pitch - pad / 2, flip(place.pmos_y), place.finger, place.length, 4)

    # Gate lines, unbroken through both halves
    extension = rules.get("Gat.c")
    low_end = place.nmos_y - place.finger / 2 - extension
    high_end = height - low_end if both else place.pmos_y + place.finger / 2 + extension
    word_end = place.pmos_y - place.finger / 2 - extension
    word_top = height - word_end if both else place.word_line_y + pad / 2
    half_length = place.length / 2
    for sign in (-1, 1):
        x = axis + sign * pitch / 2
        drawing.rect("GatPoly", x - half_length, low_end, x + half_length, high_end)
        x = axis + sign * 3 * pitch / 2
        drawing.rect("GatPoly", x - half_length, word_end, x + half_length, word_top)
        # Contact pads: cross-coupling on both lines alike, RWL_N and the dummy's tie
        for y in (place.gate_contact_y,) + ((height - place.gate_contact_y,) if both else ()):
            drawing.square("GatPoly", axis + sign * pitch / 2, y, pad)
            drawing.contact(axis + sign * pitch / 2, y)
        drawing.square("GatPoly", x, place.word_line_y, pad)
        drawing.contact(x, place.word_line_y)

    m1 = "Metal1"
    q_x, qb_x = axis - pitch, axis + pitch
    # Q's Metal2 clears RWL_N's pin by M2.b, and QB's is its mirror image.
    track = rules.get("template.pin_offset")
    word_track = track + rules.get("template.site_width")
    q_metal2_x = max(q_x, word_track + rules.get("M2.a") + rules.get("M2.b"))
    qb_metal2_x = 2 * axis - q_metal2_x
    q_gate_x, qb_gate_x = axis + pitch / 2, axis - pitch / 2
    for upper in uppers:
        # Centre pads to their rails
        halves.mirror(m1, wire(rules, axis, 0.0, axis, place.nmos_y, end_rule=None), upper)
        halves.mirror(m1, supply_pad(rules, axis, place.nmos_y, pad_height, upward=False), upper)
        halves.mirror(m1, wire(rules, axis, place.pmos_y, axis, shape.vdd_y, end_rule=None), upper)
        halves.mirror(m1, supply_pad(rules, axis, place.pmos_y, pad_height, upward=True), upper)
        # Drain pads of Q and QB with their vias to Metal2, long enough for M1.d toward the axis
        for x, via_x in ((q_x, q_metal2_x), (qb_x, qb_metal2_x)):
            for y in (place.nmos_y, place.pmos_y):
                halves.mirror(m1, via_pad(rules, x, y, pad_height, x_to=via_x, length=True,
                                          toward=axis), upper)
                halves.mirror("Via1", via_box(rules, via_x, y), upper)
        # Cross-coupling, turned into the upper half with Q and QB exchanged
        for box in (wire(rules, q_x, place.q_route_y, q_x, place.pmos_y, end_rule=None),
                    wire(rules, q_x, place.q_route_y, q_gate_x, place.q_route_y, end_rule=None),
                    wire(rules, q_gate_x, place.gate_contact_y, q_gate_x, place.q_route_y,
                         end_rule=None),
                    contact_pad(rules, q_gate_x, place.gate_contact_y, horizontal=False),
                    wire(rules, qb_x, place.nmos_y, qb_x, place.qb_route_y, end_rule=None),
                    wire(rules, qb_x, place.qb_route_y, qb_gate_x, place.qb_route_y, end_rule=None),
                    wire(rules, qb_gate_x, place.qb_route_y, qb_gate_x, place.gate_contact_y,
                         end_rule=None),
                    contact_pad(rules, qb_gate_x, place.gate_contact_y, horizontal=False)):
            halves.turn(m1, box, upper)

    # RWL_N pin on Metal2 at the second track, and its mirror image on the dummy gate's tie to
    # VDD, so that Q and QB see the same wiring around them
    word_x = axis - 3 * pitch / 2
    tie_x = axis + 3 * pitch / 2
    pin_length = snap_up(rules.get("M2.d") / rules.get("M2.a"))
    for net, contact_x, track_x in (("RWL_N", word_x, word_track),
                                    ("VDD", tie_x, shape.width - word_track)):
        drawing.box(m1, via_pad(rules, track_x, place.word_line_y, pad, x_to=contact_x,
                                length=True, toward=2 * track_x - contact_x))
        drawing.box("Via1", via_box(rules, track_x, place.word_line_y))
        line = wire(rules, track_x, place.word_line_y - pin_length / 2, track_x,
                    place.word_line_y + pin_length / 2, width_rule="M2.a", end_rule=None)
        if net == "RWL_N":
            drawing.pin("Metal2", net, line)
        else:
            drawing.box("Metal2", line)
    drawing.box(m1, wire(rules, tie_x, place.word_line_y, tie_x, shape.vdd_y, end_rule=None))

    # LBL on Metal2 at the first track, joined to both LBL pads; a VSS strap as its mirror image
    m2_top = (height - place.pmos_y if both
              else place.pmos_y + snap_up(rules.get("M2.d") / rules.get("M2.a")))
    for net, pad_x, track_x in (("LBL", axis - 2 * pitch, track),
                                ("VSS", axis + 2 * pitch, shape.width - track)):
        line = wire(rules, track_x, place.pmos_y, track_x, m2_top, width_rule="M2.a",
                    end_rule="M2.c1")
        if net == "LBL":
            drawing.pin("Metal2", net, line)
        else:
            drawing.box("Metal2", line)
        for upper in uppers:
            halves.mirror(m1, via_pad(rules, pad_x, place.pmos_y, pad_height, x_to=track_x,
                                      length=True, toward=axis), upper)
            halves.mirror("Via1", via_box(rules, track_x, place.pmos_y), upper)

    # The dummy's source drops to VSS. A VSS stub below LBL's pad is its mirror image, so that
    # Q and QB see the same wiring around them.
    left, right = axis - 2 * pitch, axis + 2 * pitch
    stub_top = (place.pmos_y - max(rules.get("V1.a") / 2 + rules.get("V1.c"),
                                   contacts_half(rules, pad_height))
                - rules.get("M1.b"))
    for upper in uppers:
        halves.mirror(m1, wire(rules, right, 0.0, right, place.pmos_y, end_rule=None), upper)
        halves.mirror(m1, wire(rules, left, 0.0, left, stub_top - rules.get("M1.a") / 2,
                               end_rule=None), upper)

    # Q and QB on Metal2 through both halves
    m2_end = height - place.nmos_y if both else place.pmos_y
    for x in (q_metal2_x, qb_metal2_x):
        drawing.box("Metal2", wire(rules, x, place.nmos_y, x, m2_end, width_rule="M2.a",
                                   end_rule="M2.c1"))
    return shape
