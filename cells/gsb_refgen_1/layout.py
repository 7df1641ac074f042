"""gsb_refgen_1: read reference of three units, each the bit's pull-up path against a wider load.

The lower PMOS band holds three replica strips side by side, each the strip of one unit: MPT, MP1,
MP1 and MPT on pads VREF, X, VDD, X and VREF, drawn as the bit draws its PMOS, so that each replica
finger has the bit's width, length and diffusion. The strips share no pad. Under each strip a poly
bar joins MP1's two gates to a contact on the unit's own VSS wire, and each unit has its own VDD
wire to the middle rail. One poly bar below these joins all MPT gates, whose lines pass beside the
MP1 bars, to a contact under the RE_N pin. One Metal1 wire under the strips joins every X pad.

The reservoir MC fills the upper PMOS band, and its last gate lines run on through the middle rail
into the lower band, right of the replica, where they make MC's other fingers. The load ML lies in
the lower NMOS band at the right. Its gates join on a thin poly bar just above its Activ and rise to
a contact in the gap between the replica and the reservoir, whose Metal1 wire climbs to the middle
rail. VREF joins the replica's end pads, ML's drains and MC's gates on Metal2 at a track over ML's
first drain. The part of VREF between the replica and ML is drawn two widths wide, and so is the
wire of ML's source pad between two fingers, since they carry the reference's current, up to
235 uA at the fast corner. RE_N has a Metal2 track of its own left of the first VSS wire, ending
below VREF's strap over the replica.
"""
import math
from dataclasses import dataclass
from pathlib import Path

from gusset_bits import spice
from gusset_bits.draw import (TOLERANCE, Box, DrawError, contacts_half, pad_gap, pad_size, snap_up,
                              strip, strip_pitch, supply_pad, via_box)
from gusset_bits.template import draw_frame, draw_psd_bands

CELL = "gsb_refgen_1"
CDL = Path(__file__).with_name(f"{CELL}.cdl")
UNIT_FINGERS = 2   # fingers of MP1, and of MPT, in one replica strip


@dataclass(frozen=True)
class Device:
    finger: float
    length: float
    fingers: int


@dataclass
class Plan:
    """Positions in um, from the rule table and the device sizes."""
    sites: int
    replica: Device
    reservoir: Device
    load: Device
    replica_pitch: float   # pad centre to pad centre across one gate
    reservoir_pitch: float
    load_pitch: float
    unit_lefts: tuple      # left end of each replica strip
    replica_y: float
    wire_y: float          # X's wire under the replica strips
    ground_y: float        # MP1's gate contacts to VSS, under X's wire
    enable_y: float        # MPT's gate bar, under MP1's
    enable_x: float        # RE_N's contact and track
    enable_pad: Box        # Metal1 under RE_N's contact and Via1
    upper_left: float      # left end of MC's strip in the upper band
    upper_gates: int
    lower_left: float      # left end of MC's strip in the lower band
    lower_gates: int
    reservoir_low_y: float
    reservoir_high_y: float
    reservoir_gate_y: float  # contact row of MC's gates, above the upper band
    load_left: float
    load_y: float
    load_bar: tuple        # bottom and top of the poly bar joining ML's gates
    tie_x: float           # ML's gate contact, in the gap right of the replica
    tie_y: float           # above the Metal1 of ML's pads
    vref_x: float          # VREF's track


def devices(load_width):
    """Device sizes from the hand-written CDL; ML takes the build's load width."""
    sizes = spice.devices(spice.read(CDL), CELL)
    missing = [name for name in ("MP1", "MPT", "ML", "MC") if name not in sizes]
    if missing:
        raise DrawError(f"{CDL}: no device {', '.join(missing)}")
    if sizes["MP1"] != sizes["MPT"]:
        raise DrawError(f"{CDL}: MP1 and MPT differ, and the replica strips draw them alike")
    if sizes["MP1"]["ng"] % UNIT_FINGERS or sizes["MC"]["ng"] < 2:
        raise DrawError(f"{CDL}: the layout draws MP1 and MPT in units of {UNIT_FINGERS} fingers "
                        "and MC in at least 2")

    def device(name, width=None):
        size = sizes[name]
        return Device(finger=(size["w"] if width is None else width) / size["ng"],
                      length=size["l"], fingers=size["ng"])

    return device("MP1"), device("MC"), device("ML", load_width)


def lower_pmos_y(rules, finger):
    """Centre of a PMOS strip set as high in the lower PMOS band as pSD's enclosures allow."""
    pad_height = max(pad_size(rules), finger)
    top = rules.get("template.psd_low_top")
    y = min(top - rules.get("pSD.i") - finger / 2, top - rules.get("pSD.c") - pad_height / 2)
    if (y - finger / 2 < rules.get("template.psd_low_bottom") + rules.get("pSD.i") - TOLERANCE
            or y - pad_height / 2 < rules.get("template.nwell_bottom") + rules.get("NW.c") - TOLERANCE):
        raise DrawError(f"a PMOS finger of {finger} um does not fit in a PMOS band")
    return y


def gate_contact_rise(rules):
    """From an Activ edge to the centre of a contact on the gate line beyond it."""
    return max(rules.get("Cnt.e") + rules.get("Cnt.a") / 2,
               rules.get("Gat.d") + poly_pad(rules) / 2)


def poly_pad(rules):
    return rules.get("Cnt.a") + 2 * rules.get("Cnt.d")


def via_half(rules):
    """Half the height of Metal1 around a Via1, without its end caps."""
    return rules.get("V1.a") / 2 + rules.get("V1.c")


def via_end(rules):
    """Half the width of Metal1 around a Via1, with its end caps."""
    return rules.get("V1.a") / 2 + rules.get("V1.c1")


def on_track(rules, x, upward):
    """The routing track nearest x, or the first at or right of x."""
    track = rules.get("template.pin_offset")
    site = rules.get("template.site_width")
    steps = (x - track) / site
    steps = math.ceil(steps - TOLERANCE) if upward else round(steps)
    return track + max(0, steps) * site


def strip_length(pitch, gates, pad):
    return gates * pitch + pad


def plan(rules, params):
    replica, reservoir, load = devices(params["load_width"])
    units = replica.fingers // UNIT_FINGERS
    pad = pad_size(rules)
    site = rules.get("template.site_width")
    edge = rules.get("template.edge_activ")
    height = rules.get("template.site_height")
    m1_width = rules.get("M1.a")
    m1_space = rules.get("M1.b")
    m1_end = rules.get("M1.c1")
    half_poly = poly_pad(rules) / 2
    poly_space = rules.get("Gat.b")
    wire_half = max(rules.get("Cnt.a"), m1_width) / 2

    # Replica strips from the left edge, one Activ space apart
    replica_pitch = strip_pitch(rules, replica.finger, replica.length)
    unit_length = strip_length(replica_pitch, 2 * UNIT_FINGERS, pad)
    unit_lefts = tuple(edge + index * (unit_length + rules.get("Act.b")) for index in range(units))
    replica_right = unit_lefts[-1] + unit_length
    enable_right = replica_right - pad / 2 - replica_pitch / 2 + replica.length / 2
    last_ground_x = unit_lefts[-1] + pad / 2 + UNIT_FINGERS * replica_pitch

    # ML's gate contact right of the replica: clear of the last VREF pad's Metal1, of MPT's bar
    # and of the replica's Activ
    activ_clear = max(rules.get("Gat.d") + half_poly, rules.get("Cnt.e") + rules.get("Cnt.a") / 2)
    tie_x = snap_up(max(replica_right - pad / 2 + via_end(rules) + m1_space + wire_half,
                        enable_right + poly_space + half_poly, replica_right + activ_clear))

    # MC: the upper band's strip and the lower band's, both ending at the right edge so that the
    # lower band's gates are the last lines of the upper band's
    reservoir_pitch = strip_pitch(rules, reservoir.finger, reservoir.length)
    lower_min = max(replica_right + rules.get("Act.b"), tie_x + activ_clear,
                    tie_x + wire_half + m1_space + rules.get("Cnt.a") / 2 - pad / 2,
                    tie_x + half_poly + poly_space - pad - pad_gap(rules, reservoir.finger))
    load_pitch = strip_pitch(rules, load.finger, load.length)
    load_length = strip_length(load_pitch, load.fingers, pad)
    first_drain_min = last_ground_x + m1_width / 2 + m1_space + via_end(rules)
    load_width_min = first_drain_min - pad / 2 + load_length + edge
    best = None
    for lower_gates in range(reservoir.fingers):
        upper_gates = reservoir.fingers - lower_gates
        width = max(2 * edge + strip_length(reservoir_pitch, upper_gates, pad),
                    tie_x + wire_half + rules.get("template.edge_metal1"), load_width_min)
        if lower_gates:
            width = max(width, lower_min + strip_length(reservoir_pitch, lower_gates, pad) + edge)
        sites = math.ceil(width / site - TOLERANCE)
        if best is None or sites < best[0]:
            best = (sites, lower_gates)
    sites, lower_gates = best
    upper_gates = reservoir.fingers - lower_gates
    right = sites * site - edge
    upper_left = right - strip_length(reservoir_pitch, upper_gates, pad)
    lower_left = right - strip_length(reservoir_pitch, lower_gates, pad)
    load_left = right - load_length

    # The PMOS bands are mirror images about the middle rail, as the template draws them.
    replica_y = lower_pmos_y(rules, replica.finger)
    reservoir_low_y = lower_pmos_y(rules, reservoir.finger)
    reservoir_high_y = height - reservoir_low_y
    reservoir_pad = max(pad, reservoir.finger)
    pad_metal_top = reservoir_high_y + contacts_half(rules, reservoir_pad) + m1_end
    reservoir_gate_y = max(reservoir_high_y + reservoir_pad / 2 + gate_contact_rise(rules),
                           pad_metal_top + m1_space + max(m1_width / 2, via_half(rules)))

    # Under the replica strips: X's wire, MP1's gate contacts to VSS, then MPT's gate bar
    replica_pad = max(pad, replica.finger)
    supply_bottom = replica_y - contacts_half(rules, replica_pad) - m1_end
    wire_y = supply_bottom - m1_space - m1_width / 2
    ground_y = wire_y - m1_width / 2 - m1_space - rules.get("Cnt.a") / 2 - m1_end
    enable_y = ground_y - poly_pad(rules) - poly_space
    enable_bottom = enable_y - half_poly

    # Load in the lower NMOS band, clear of the kit's tap strip and its pSD as in the bit
    load_pad = max(pad, load.finger)
    load_y = max(rules.get("template.tapstrip_half_height") + rules.get("template.tapstrip_keepout")
                 + load_pad / 2,
                 rules.get("template.psd_rail_half_height") + rules.get("pSD.j") + load.finger / 2)
    load_top = load_y + load_pad / 2
    bar_bottom = load_top + max(rules.get("Gat.d"), rules.get("Cnt.e") - rules.get("Cnt.c"))
    load_bar = (bar_bottom, bar_bottom + rules.get("Gat.a"))
    pads = [load_left + pad / 2 + index * load_pitch for index in range(load.fingers + 1)]
    metal_top = max(box.top for box in load_metal(rules, pads, load_y, load_pad, load_pitch))
    tie_y = max(load_top + gate_contact_rise(rules),
                metal_top + m1_space + rules.get("Cnt.a") / 2 + m1_end)
    gate_end = load_top + rules.get("Gat.c")
    load_gates = [load_left + pad / 2 + load_pitch / 2 + index * load_pitch
                  for index in range(load.fingers)]
    bar_left = min(tie_x - half_poly, load_gates[0])
    reservoir_bottom = reservoir_low_y - reservoir.finger / 2 - rules.get("Gat.c")
    below_enable = [gate_end] if load_gates[0] - load.length / 2 < enable_right + poly_space else []
    if bar_left < enable_right + poly_space - TOLERANCE:
        below_enable.append(load_bar[1])
    if (load_top + rules.get("NW.d") > rules.get("template.nwell_bottom") + TOLERANCE
            or load_top + rules.get("pSD.j") > rules.get("template.psd_low_bottom") + TOLERANCE
            or max(load_bar[1], gate_end) + poly_space > reservoir_bottom + TOLERANCE
            or any(top + poly_space > enable_bottom + TOLERANCE for top in below_enable)):
        raise DrawError(f"a load finger of {load.finger:.3f} um does not fit under the reservoir")

    # RE_N's contact on the first track over MPT's bar, its pad grown away from the VSS wire
    bar_start = edge + pad / 2 + replica_pitch / 2 - replica.length / 2
    enable_x = on_track(rules, bar_start + rules.get("Cnt.d") + rules.get("Cnt.a") / 2, upward=True)
    enable_pad = via_pad(rules, enable_x, enable_y, pad, toward=edge)
    ground_x = edge + pad / 2 + UNIT_FINGERS * replica_pitch
    if (enable_pad.right + m1_space > ground_x - m1_width / 2 + TOLERANCE
            or enable_pad.left < rules.get("template.edge_metal1") - TOLERANCE):
        raise DrawError("RE_N's contact does not fit between the cell's edge and the VSS wire")

    # VREF's track over ML's first drain, within MC's row of gate contacts
    vref_x = on_track(rules, pads[0], upward=False)
    first_gate = upper_left + pad / 2 + reservoir_pitch / 2
    if not first_gate <= vref_x <= first_gate + (upper_gates - 1) * reservoir_pitch:
        raise DrawError("VREF's track misses MC's gate contacts")
    return Plan(sites=sites, replica=replica, reservoir=reservoir, load=load,
                replica_pitch=replica_pitch, reservoir_pitch=reservoir_pitch, load_pitch=load_pitch,
                unit_lefts=unit_lefts, replica_y=replica_y, wire_y=wire_y, ground_y=ground_y,
                enable_y=enable_y, enable_x=enable_x, enable_pad=enable_pad,
                upper_left=upper_left, upper_gates=upper_gates, lower_left=lower_left,
                lower_gates=lower_gates, reservoir_low_y=reservoir_low_y,
                reservoir_high_y=reservoir_high_y, reservoir_gate_y=reservoir_gate_y,
                load_left=load_left, load_y=load_y, load_bar=load_bar, tie_x=tie_x, tie_y=tie_y,
                vref_x=vref_x)


def load_metal(rules, pads, y, pad_height, pitch):
    """Metal1 of ML's pads: a Via1 pad on each drain, the even pads, and a pad with a wire to VSS
    on each source. A source between two fingers carries both fingers' current, so its wire is two
    widths wide."""
    boxes = []
    for index, x in enumerate(pads):
        if index % 2 == 0:
            boxes.append(via_pad(rules, x, y, pad_height, toward=x + pitch))
        else:
            boxes.append(supply_pad(rules, x, y, pad_height, upward=False))
            boxes.append(wire(rules, x, 0.0, x, y, widths=2 if index < len(pads) - 1 else 1))
    return boxes


def contact_pad(rules, x, y):
    """Metal1 over one contact, with its end caps along y."""
    half = rules.get("Cnt.a") / 2
    end = half + rules.get("M1.c1")
    return Box(x - half, y - end, x + half, y + end)


def via_cover(rules, x, y, rise):
    """Metal1 under a Via1, end caps along x."""
    end = via_end(rules)
    return Box(x - end, y - rise, x + end, y + rise)


def via_pad(rules, x, y, pad_height, toward):
    """Metal1 under a Via1 over a pad's contact column, end caps along x, grown toward x = toward
    until it has the area of M1.d."""
    rise = max(via_half(rules), contacts_half(rules, pad_height))
    box = via_cover(rules, x, y, rise)
    grow = max(0.0, snap_up(rules.get("M1.d") / (2 * rise)) - (box.right - box.left))
    if toward > x:
        return Box(box.left, box.bottom, box.right + grow, box.top)
    return Box(box.left - grow, box.bottom, box.right, box.top)


def wire(rules, x0, y0, x1, y1, width_rule="M1.a", end_rule=None, widths=1):
    """A straight wire between two centre points, reaching half its width, or an end cap, past both.
    It is the given number of minimum widths wide."""
    half = widths * rules.get(width_rule) / 2
    end = half + rules.get(end_rule) if end_rule else half
    if y0 == y1:
        return Box(min(x0, x1) - end, y0 - half, max(x0, x1) + end, y0 + half)
    return Box(x0 - half, min(y0, y1) - end, x0 + half, max(y0, y1) + end)


def gate_line(drawing, x, length, bottom, top):
    drawing.rect("GatPoly", x - length / 2, bottom, x + length / 2, top)


def draw(drawing, params):
    rules = drawing.rules
    place = plan(rules, params)
    shape = draw_frame(drawing, place.sites)
    draw_psd_bands(drawing, shape)
    pad = pad_size(rules)
    m1 = "Metal1"
    extension = rules.get("Gat.c")
    half_poly = poly_pad(rules) / 2
    replica, reservoir, load = place.replica, place.reservoir, place.load

    # Replica strips: VREF | MPT | X | MP1 | VDD | MP1 | X | MPT | VREF
    pitch = place.replica_pitch
    replica_pad = max(pad, replica.finger)
    top = place.replica_y + replica.finger / 2 + extension
    ends, middles, outer = [], [], []
    for left in place.unit_lefts:
        strip(drawing, left, place.replica_y, replica.finger, replica.length, 2 * UNIT_FINGERS)
        first = left + pad / 2
        supply_x = first + UNIT_FINGERS * pitch
        ends += [first, first + 2 * UNIT_FINGERS * pitch]
        middles += [first + pitch, first + (2 * UNIT_FINGERS - 1) * pitch]
        gates = [first + pitch / 2 + index * pitch for index in range(2 * UNIT_FINGERS)]
        inner = gates[1:-1]
        outer += [gates[0], gates[-1]]

        # MP1's gates joined under the strip, contacted to the unit's VSS wire
        for x in inner:
            gate_line(drawing, x, replica.length, place.ground_y, top)
        drawing.rect("GatPoly", inner[0] - replica.length / 2, place.ground_y - half_poly,
                     inner[-1] + replica.length / 2, place.ground_y + half_poly)
        drawing.contact(supply_x, place.ground_y)
        drawing.box(m1, contact_pad(rules, supply_x, place.ground_y))
        drawing.box(m1, wire(rules, supply_x, 0.0, supply_x, place.ground_y))

        # MP1's shared source to the middle rail
        drawing.box(m1, supply_pad(rules, supply_x, place.replica_y, replica_pad, upward=True))
        drawing.box(m1, wire(rules, supply_x, place.replica_y, supply_x, shape.vdd_y))

        # VREF end pads up to Metal2
        for x in ends[-2:]:
            drawing.box(m1, via_pad(rules, x, place.replica_y, replica_pad, toward=supply_x))
            drawing.box("Via1", via_box(rules, x, place.replica_y))

    # MPT's gates joined on one bar below MP1's, contacted up to Metal2
    for x in outer:
        gate_line(drawing, x, replica.length, place.enable_y, top)
    drawing.rect("GatPoly", outer[0] - replica.length / 2, place.enable_y - half_poly,
                 outer[-1] + replica.length / 2, place.enable_y + half_poly)
    drawing.contact(place.enable_x, place.enable_y)
    drawing.box(m1, place.enable_pad)
    drawing.box("Via1", via_box(rules, place.enable_x, place.enable_y))

    # X: every shared drain pad, joined under the strips
    for x in middles:
        drawing.box(m1, contact_pad(rules, x, place.replica_y))
        drawing.box(m1, wire(rules, x, place.wire_y, x, place.replica_y))
    drawing.box(m1, wire(rules, middles[0], place.wire_y, middles[-1], place.wire_y))

    # MC: the upper band's strip, and the lower band's under its last gates
    reservoir_pitch = place.reservoir_pitch
    reservoir_pad = max(pad, reservoir.finger)
    strip(drawing, place.upper_left, place.reservoir_high_y, reservoir.finger, reservoir.length,
          place.upper_gates)
    for index in range(place.upper_gates + 1):
        x = place.upper_left + pad / 2 + index * reservoir_pitch
        drawing.box(m1, supply_pad(rules, x, place.reservoir_high_y, reservoir_pad, upward=False))
        drawing.box(m1, wire(rules, x, shape.vdd_y, x, place.reservoir_high_y))
    if place.lower_gates:
        strip(drawing, place.lower_left, place.reservoir_low_y, reservoir.finger,
              reservoir.length, place.lower_gates)
        for index in range(place.lower_gates + 1):
            x = place.lower_left + pad / 2 + index * reservoir_pitch
            drawing.box(m1, supply_pad(rules, x, place.reservoir_low_y, reservoir_pad, upward=True))
            drawing.box(m1, wire(rules, x, place.reservoir_low_y, x, shape.vdd_y))

    # MC's gates: the last lines run through the middle rail; all join above the upper band
    reservoir_gates = [place.upper_left + pad / 2 + reservoir_pitch / 2 + index * reservoir_pitch
                       for index in range(place.upper_gates)]
    gate_top = place.reservoir_gate_y + half_poly
    upper_bottom = place.reservoir_high_y - reservoir.finger / 2 - extension
    lower_bottom = place.reservoir_low_y - reservoir.finger / 2 - extension
    for index, x in enumerate(reservoir_gates):
        lower = index >= place.upper_gates - place.lower_gates
        gate_line(drawing, x, reservoir.length, lower_bottom if lower else upper_bottom, gate_top)
        drawing.contact(x, place.reservoir_gate_y)
    drawing.rect("GatPoly", reservoir_gates[0] - reservoir.length / 2,
                 place.reservoir_gate_y - half_poly, reservoir_gates[-1] + reservoir.length / 2,
                 gate_top)
    drawing.box(m1, wire(rules, reservoir_gates[0], place.reservoir_gate_y,
                         reservoir_gates[-1], place.reservoir_gate_y, end_rule="M1.c1"))
    drawing.box(m1, via_cover(rules, place.vref_x, place.reservoir_gate_y, via_half(rules)))
    drawing.box("Via1", via_box(rules, place.vref_x, place.reservoir_gate_y))

    # ML: drains on even pads up to Metal2, sources on odd pads to VSS
    load_pitch = place.load_pitch
    load_pad = max(pad, load.finger)
    strip(drawing, place.load_left, place.load_y, load.finger, load.length, load.fingers)
    pads = [place.load_left + pad / 2 + index * load_pitch for index in range(load.fingers + 1)]
    drains = pads[0::2]
    for box in load_metal(rules, pads, place.load_y, load_pad, load_pitch):
        drawing.box(m1, box)
    for x in drains:
        drawing.box("Via1", via_box(rules, x, place.load_y))

    # ML's gates: a bar above the Activ, a stub up to the contact beside the replica, VDD's wire
    load_gates = [place.load_left + pad / 2 + load_pitch / 2 + index * load_pitch
                  for index in range(load.fingers)]
    for x in load_gates:
        gate_line(drawing, x, load.length, place.load_y - load.finger / 2 - extension,
                  place.load_y + load_pad / 2 + extension)
    bottom, bar_top = place.load_bar
    drawing.rect("GatPoly", min(place.tie_x - half_poly, load_gates[0]), bottom,
                 max(place.tie_x + half_poly, load_gates[-1]), bar_top)
    drawing.rect("GatPoly", place.tie_x - half_poly, bottom, place.tie_x + half_poly,
                 place.tie_y + half_poly)
    drawing.contact(place.tie_x, place.tie_y)
    drawing.box(m1, contact_pad(rules, place.tie_x, place.tie_y))
    drawing.box(m1, wire(rules, place.tie_x, place.tie_y, place.tie_x, shape.vdd_y))

    # VREF: straps over the replica and over ML, joined on the track, which runs on to MC's gates
    column = place.vref_x
    strap_end = rules.get("V1.a") / 2 + rules.get("M2.c1")
    strap_half = rules.get("M2.a")   # two widths wide
    drawing.rect("Metal2", ends[0] - strap_end, place.replica_y - strap_half,
                 ends[-1] + strap_end, place.replica_y + strap_half)
    drawing.rect("Metal2", min(column, drains[0]) - strap_end, place.load_y - strap_half,
                 max(column, drains[-1]) + strap_end, place.load_y + strap_half)
    drawing.box("Metal2", wire(rules, column, place.load_y, column, place.replica_y,
                               width_rule="M2.a", widths=2))
    vref = wire(rules, column, place.load_y, column, place.reservoir_gate_y,
                width_rule="M2.a", end_rule="M2.c1")
    drawing.pin("Metal2", "VREF", vref)

    # RE_N pin on its track, from the level of VREF's lower end to below VREF's strap
    m2_half = rules.get("M2.a") / 2
    drawing.pin("Metal2", "RE_N", Box(place.enable_x - m2_half, vref.bottom,
                                      place.enable_x + m2_half,
                                      place.replica_y - strap_half - rules.get("M2.b")))
    return shape
