"""gsb_refgen_1: read reference, the bit's pull-up path against a load NMOS wider than the bit line's.

The replica strip in the lower PMOS band holds MPT, MP1, MP1 and MPT on pads VREF, X, VDD, X and
VREF, drawn as the bit draws its PMOS, so that each replica finger has the bit's width, length and
diffusion. The reservoir MC has one finger beside the replica and the others in the upper PMOS band,
on a gate line that runs through the middle rail; the load ML lies under it in the lower NMOS band.
One Metal2 track joins ML's drain, the replica's end pads and MC's gates into VREF.
"""
import math
from dataclasses import dataclass
from pathlib import Path

from gusset_bits import spice
from gusset_bits.draw import (TOLERANCE, Box, DrawError, contacts_half, pad_size, snap_up, strip,
                              strip_pitch, supply_pad, via_box)
from gusset_bits.template import draw_frame, draw_psd_bands

CELL = "gsb_refgen_1"
CDL = Path(__file__).with_name(f"{CELL}.cdl")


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
    replica_left: float    # left end of the replica strip
    replica_y: float
    column_x: float        # left pad of ML and of MC's lower finger, on the VREF track
    upper_left: float      # left end of MC's strip in the upper band
    reservoir_low_y: float
    reservoir_high_y: float
    reservoir_gate_y: float  # contact row of MC's gates, above the upper band
    load_y: float
    load_gate_y: float     # ML's gate contact, above ML
    wire_y: float          # X's wire under the replica strip
    ground_y: float        # the replica gates' contact to VSS, under X's wire


def devices(load_width):
    """Device sizes from the hand-written CDL; ML takes the build's load width."""
    sizes = spice.devices(spice.read(CDL), CELL)
    missing = [name for name in ("MP1", "MPT", "ML", "MC") if name not in sizes]
    if missing:
        raise DrawError(f"{CDL}: no device {', '.join(missing)}")
    if sizes["MP1"] != sizes["MPT"]:
        raise DrawError(f"{CDL}: MP1 and MPT differ, and the replica strip draws them alike")
    if sizes["MP1"]["ng"] != 2 or sizes["ML"]["ng"] != 1 or sizes["MC"]["ng"] < 2:
        raise DrawError(f"{CDL}: the layout draws MP1 and MPT in 2 fingers, ML in 1 "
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


def plan(rules, params):
    replica, reservoir, load = devices(params["load_width"])
    pad = pad_size(rules)
    site = rules.get("template.site_width")
    edge = rules.get("template.edge_activ")
    height = rules.get("template.site_height")
    m1_width = rules.get("M1.a")
    m1_space = rules.get("M1.b")
    m1_end = rules.get("M1.c1")

    # Replica strip at the left, the column of ML and MC's lower finger right of it
    replica_pitch = strip_pitch(rules, replica.finger, replica.length)
    replica_right = edge + 4 * replica_pitch + pad
    track = rules.get("template.pin_offset")
    column_min = replica_right + rules.get("Act.b") + pad / 2
    column_x = track + max(0, math.ceil((column_min - track) / site - TOLERANCE)) * site
    reservoir_pitch = strip_pitch(rules, reservoir.finger, reservoir.length)
    load_pitch = strip_pitch(rules, load.finger, load.length)
    right = max(column_x + reservoir_pitch, column_x + load_pitch) + pad / 2 + edge
    sites = int(right / site - TOLERANCE) + 1
    upper_left = column_x + reservoir_pitch - (reservoir.fingers - 1) * reservoir_pitch - pad / 2
    if upper_left < edge - TOLERANCE:
        raise DrawError(f"MC's {reservoir.fingers} fingers do not fit in the upper PMOS band")

    # The PMOS bands are mirror images about the middle rail, as the template draws them.
    replica_y = lower_pmos_y(rules, replica.finger)
    reservoir_low_y = lower_pmos_y(rules, reservoir.finger)
    reservoir_high_y = height - reservoir_low_y
    reservoir_pad = max(pad, reservoir.finger)
    pad_metal_top = reservoir_high_y + contacts_half(rules, reservoir_pad) + m1_end
    reservoir_gate_y = max(reservoir_high_y + reservoir_pad / 2 + gate_contact_rise(rules),
                           pad_metal_top + m1_space + max(m1_width / 2, via_half(rules)))

    # Load in the lower NMOS band, clear of the kit's tap strip and its pSD as in the bit
    load_pad = max(pad, load.finger)
    load_y = max(rules.get("template.tapstrip_half_height") + rules.get("template.tapstrip_keepout")
                 + load_pad / 2,
                 rules.get("template.psd_rail_half_height") + rules.get("pSD.j") + load.finger / 2)
    load_top = load_y + load_pad / 2
    load_gate_y = load_top + gate_contact_rise(rules)
    reservoir_bottom = reservoir_low_y - reservoir.finger / 2 - rules.get("Gat.c")
    if (load_top + rules.get("NW.d") > rules.get("template.nwell_bottom") + TOLERANCE
            or load_gate_y + poly_pad(rules) / 2 + rules.get("Gat.b") > reservoir_bottom + TOLERANCE):
        raise DrawError(f"a load of {load.finger:.3f} um does not fit under the reservoir")

    # Under the replica strip: X's wire, then the gates' contact to VSS
    replica_pad = max(pad, replica.finger)
    supply_bottom = replica_y - contacts_half(rules, replica_pad) - m1_end
    wire_y = supply_bottom - m1_space - m1_width / 2
    ground_y = wire_y - m1_width / 2 - m1_space - rules.get("Cnt.a") / 2 - m1_end
    return Plan(sites=sites, replica=replica, reservoir=reservoir, load=load,
                replica_pitch=replica_pitch, reservoir_pitch=reservoir_pitch, load_pitch=load_pitch,
                replica_left=edge, replica_y=replica_y, column_x=column_x, upper_left=upper_left,
                reservoir_low_y=reservoir_low_y, reservoir_high_y=reservoir_high_y,
                reservoir_gate_y=reservoir_gate_y, load_y=load_y, load_gate_y=load_gate_y,
                wire_y=wire_y, ground_y=ground_y)


def contact_pad(rules, x, y):
    """Metal1 over one contact, with its end caps along y."""
    half = rules.get("Cnt.a") / 2
    end = half + rules.get("M1.c1")
    return Box(x - half, y - end, x + half, y + end)


def via_cover(rules, x, y, rise):
    """Metal1 under a Via1, end caps along x."""
    end = rules.get("V1.a") / 2 + rules.get("V1.c1")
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


def wire(rules, x0, y0, x1, y1, width_rule="M1.a", end_rule=None):
    """A straight wire between two centre points, reaching half its width, or an end cap, past both."""
    half = rules.get(width_rule) / 2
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
    replica, reservoir, load = place.replica, place.reservoir, place.load

    # Replica strip: VREF | MPT | X | MP1 | VDD | MP1 | X | MPT | VREF
    pitch = place.replica_pitch
    replica_pad = max(pad, replica.finger)
    strip(drawing, place.replica_left, place.replica_y, replica.finger, replica.length, 4)
    first = place.replica_left + pad / 2
    supply_x = first + 2 * pitch
    ends = (first, first + 4 * pitch)
    middles = (first + pitch, first + 3 * pitch)
    gates = [first + pitch / 2 + index * pitch for index in range(4)]

    # Replica gates joined under the strip, contacted to VSS
    top = place.replica_y + replica.finger / 2 + extension
    for x in gates:
        gate_line(drawing, x, replica.length, place.ground_y, top)
    half_poly = poly_pad(rules) / 2
    drawing.rect("GatPoly", gates[0] - replica.length / 2, place.ground_y - half_poly,
                 gates[-1] + replica.length / 2, place.ground_y + half_poly)
    drawing.contact(supply_x, place.ground_y)
    drawing.box(m1, contact_pad(rules, supply_x, place.ground_y))
    drawing.box(m1, wire(rules, supply_x, 0.0, supply_x, place.ground_y))

    # MP1's shared source to the middle rail
    drawing.box(m1, supply_pad(rules, supply_x, place.replica_y, replica_pad, upward=True))
    drawing.box(m1, wire(rules, supply_x, place.replica_y, supply_x, shape.vdd_y))

    # X: the two shared drain pads, joined under the strip
    for x in middles:
        drawing.box(m1, contact_pad(rules, x, place.replica_y))
        drawing.box(m1, wire(rules, x, place.wire_y, x, place.replica_y))
    drawing.box(m1, wire(rules, middles[0], place.wire_y, middles[1], place.wire_y))

    # VREF end pads up to Metal2, along to the VREF track
    for x in ends:
        drawing.box(m1, via_pad(rules, x, place.replica_y, replica_pad, toward=supply_x))
        drawing.box("Via1", via_box(rules, x, place.replica_y))
    m2_half = rules.get("M2.a") / 2
    drawing.rect("Metal2", ends[0] - rules.get("V1.a") / 2 - rules.get("M2.c1"),
                 place.replica_y - m2_half, place.column_x + m2_half, place.replica_y + m2_half)

    # MC: one finger in the lower band, the others in the upper band
    column = place.column_x
    reservoir_pitch = place.reservoir_pitch
    reservoir_pad = max(pad, reservoir.finger)
    upper_gates = reservoir.fingers - 1
    upper_left = place.upper_left
    strip(drawing, column - pad / 2, place.reservoir_low_y, reservoir.finger, reservoir.length, 1)
    strip(drawing, upper_left, place.reservoir_high_y, reservoir.finger, reservoir.length,
          upper_gates)
    for x in (column, column + reservoir_pitch):
        drawing.box(m1, supply_pad(rules, x, place.reservoir_low_y, reservoir_pad, upward=True))
        drawing.box(m1, wire(rules, x, place.reservoir_low_y, x, shape.vdd_y))
    for index in range(upper_gates + 1):
        x = upper_left + pad / 2 + index * reservoir_pitch
        drawing.box(m1, supply_pad(rules, x, place.reservoir_high_y, reservoir_pad, upward=False))
        drawing.box(m1, wire(rules, x, shape.vdd_y, x, place.reservoir_high_y))

    # MC's gates: the column's line runs through the middle rail; all join above the upper band
    reservoir_gates = [upper_left + pad / 2 + reservoir_pitch / 2 + index * reservoir_pitch
                       for index in range(upper_gates)]
    gate_top = place.reservoir_gate_y + half_poly
    upper_bottom = place.reservoir_high_y - reservoir.finger / 2 - extension
    lower_bottom = place.reservoir_low_y - reservoir.finger / 2 - extension
    for index, x in enumerate(reservoir_gates):
        bottom = lower_bottom if index == upper_gates - 1 else upper_bottom
        gate_line(drawing, x, reservoir.length, bottom, gate_top)
        drawing.contact(x, place.reservoir_gate_y)
    drawing.rect("GatPoly", reservoir_gates[0] - reservoir.length / 2, place.reservoir_gate_y - half_poly,
                 reservoir_gates[-1] + reservoir.length / 2, gate_top)
    drawing.box(m1, wire(rules, reservoir_gates[0], place.reservoir_gate_y,
                         reservoir_gates[-1], place.reservoir_gate_y, end_rule="M1.c1"))
    drawing.box(m1, via_cover(rules, column, place.reservoir_gate_y, via_half(rules)))
    drawing.box("Via1", via_box(rules, column, place.reservoir_gate_y))

    # ML: drain on the VREF track, source to VSS, gate to the middle rail over MC's lower finger
    load_pitch = place.load_pitch
    load_pad = max(pad, load.finger)
    strip(drawing, column - pad / 2, place.load_y, load.finger, load.length, 1)
    drawing.box(m1, via_pad(rules, column, place.load_y, load_pad, toward=column + load_pitch))
    drawing.box("Via1", via_box(rules, column, place.load_y))
    source = column + load_pitch
    drawing.box(m1, supply_pad(rules, source, place.load_y, load_pad, upward=False))
    drawing.box(m1, wire(rules, source, 0.0, source, place.load_y))
    gate_x = column + load_pitch / 2
    gate_line(drawing, gate_x, load.length, place.load_y - load.finger / 2 - extension,
              place.load_gate_y + half_poly)
    drawing.square("GatPoly", gate_x, place.load_gate_y, poly_pad(rules))
    drawing.contact(gate_x, place.load_gate_y)
    drawing.box(m1, contact_pad(rules, gate_x, place.load_gate_y))
    drawing.box(m1, wire(rules, gate_x, place.load_gate_y, gate_x, shape.vdd_y))

    # VREF pin on the track, from ML's drain to MC's gates
    drawing.pin("Metal2", "VREF", wire(rules, column, place.load_y, column, place.reservoir_gate_y,
                                       width_rule="M2.a", end_rule="M2.c1"))
    return shape
