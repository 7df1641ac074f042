"""gsb_pufsa_1: sense latch, a StrongARM stage with a PMOS input pair and a NOR SR latch.

The lower half holds the StrongARM core, mirrored about a vertical axis on the device layers, and
the bit-line load to its left. The upper half holds the tail, the clock inverter, the NOR latch and
the output inverter. Both halves are drawn in half coordinates, the distance from the half's outer
VSS rail, and Metal2 carries T, CLKN, ON and OP across the middle rail.
"""
from dataclasses import dataclass

from gusset_bits.draw import TOLERANCE, Box, DrawError, pad_size, snap_up
from gusset_bits.rules import GRID, on_grid
from gusset_bits.strips import (JOINT, Half, Strip, Wiring, count_fingers, draw_strip, nmos_base,
                                 poly, track)
from gusset_bits.template import draw_frame, draw_psd_bands

SITES = 15

# Width over all fingers and length in nm, as in gsb_pufsa_1.cdl. The strips below set the fingers.
SIZES = {
    "MCN": (800, 130), "MCP": (1200, 130), "MT": (4000, 130),
    "MI1": (3000, 200), "MI2": (3000, 200), "MP3": (600, 130), "MP4": (600, 130),
    "MN3": (300, 130), "MN4": (300, 130),
    "MR1": (300, 130), "MR2": (300, 130), "MR3": (300, 130), "MR4": (300, 130),
    "MA1": (300, 130), "MA2": (300, 130), "MA3": (600, 130), "MA4": (600, 130),
    "MB1": (300, 130), "MB2": (300, 130), "MB3": (600, 130), "MB4": (600, 130),
    "MON": (500, 130), "MOP": (1000, 130), "ML": (300, 1000),
}
NM_PER_UM = 1000
DEVICES = {name: (width / NM_PER_UM, length / NM_PER_UM)
           for name, (width, length) in SIZES.items()}

# Diffusion strips from left to right: device names are gates, other names are contacted pads,
# JOINT is a shared node without contacts and a (net, width) pair is a pad of that width.
LOAD = ("LOAD", "ML", "VSS")
INPUT_LEFT = ("T", "MI1", "X1", "MI1", "T", "MI1", "X1", "MP3", "ON")
INPUT_RIGHT = ("OP", "MP4", "X2", "MI2", "T", "MI2", "X2", "MI2", "T")
TAIL_LEFT = ("CLKN", "MCP", "VDD", "MT", "T", "MT", "VDD", "MA3", JOINT, "MA4", "QI")
TAIL_RIGHT = ("QN", "MB4", JOINT, "MB3", "VDD", "MT", "T", "MT", "VDD", "MOP", "Q")
CLOCK = ("CLKN", "MCN", "VSS")
OUTPUT = ("VSS", "MON", "Q")


def core_nmos(middle):
    return ("X1", "MR3", "VSS", "MN3", "ON", "MR1", ("VSS", middle), "MR2", "OP", "MN4", "VSS",
            "MR4", "X2")


def latch_nmos(middle):
    return ("VSS", "MA1", "QI", "MA2", ("VSS", middle), "MB2", "QN", "MB1", "VSS")


@dataclass
class Rows:
    """Heights in half coordinates, from the rule table."""
    nmos_base: float
    pmos_base: float
    gate_row_n: float    # NMOS gate contacts with a via, above the NMOS band
    gate_row_p: float    # PMOS gate contacts, below the PMOS band
    low_link: float      # Metal1 track above the NMOS gate contacts
    cross_row: float     # contacts of the cross-coupled gates
    high_link: float     # Metal1 track above them
    output_row: float    # the upper half's QN track
    tail_track: float    # T above the lower PMOS band, a long line beside the rail (M1.e)
    vdd: float           # middle rail's centre


def rows(rules, nmos_top, nmos_contact_top):
    cont_half = rules.get("Cnt.a") / 2
    poly_pad = rules.get("Cnt.a") + 2 * rules.get("Cnt.d")
    wire_half = rules.get("M1.a") / 2
    space = rules.get("M1.b")
    via_long = rules.get("V1.a") / 2 + rules.get("V1.c1")
    pmos_base = max(rules.get("template.nwell_bottom") + rules.get("NW.c"),
                    rules.get("template.psd_low_bottom") + rules.get("pSD.i"),
                    rules.get("template.psd_low_bottom") + rules.get("pSD.c"))
    contact_to_activ = max(rules.get("Cnt.e") + cont_half, rules.get("Gat.d") + poly_pad / 2)
    gate_row_n = max(nmos_top + contact_to_activ, nmos_contact_top + space + via_long)
    gate_row_p = pmos_base - contact_to_activ
    low_link = gate_row_n + via_long + space + wire_half
    # The cross-coupled contacts' Metal1 ends past them along y.
    cap = cont_half + rules.get("M1.c1")
    cross_row = low_link + wire_half + space + cap
    high_link = cross_row + cap + space + wire_half
    rail_edge = rules.get("template.vdd_rail_y") - rules.get("template.rail_width") / 2
    return Rows(nmos_base=nmos_base(rules), pmos_base=pmos_base, gate_row_n=gate_row_n,
                gate_row_p=gate_row_p, low_link=low_link, cross_row=cross_row,
                high_link=high_link, output_row=gate_row_p - poly_pad - rules.get("Gat.b"),
                tail_track=rail_edge - rules.get("M1.e") - wire_half,
                vdd=rules.get("template.vdd_rail_y"))


def check_strips(rules, width, strips, pmos):
    """Every strip inside the cell's keep-out from its sides, every PMOS inside its band."""
    edge = rules.get("template.edge_activ")
    for strip in strips:
        if strip.left < edge - TOLERANCE or strip.right > width - edge + TOLERANCE:
            raise DrawError(f"gsb_pufsa_1: a strip leaves the cell at {SITES} sites")
    top = rules.get("template.psd_low_top") - rules.get("pSD.i")
    for strip in pmos:
        for gate in strip.gates():
            if strip.base + gate.finger > top + TOLERANCE:
                raise DrawError(f"gsb_pufsa_1: {gate.device} leaves the PMOS band")


def check_fingers(rules, fingers):
    for device, (width, _) in SIZES.items():
        if fingers.get(device, 0) < 1:
            raise DrawError(f"gsb_pufsa_1: {device} is not drawn")
        finger = width / NM_PER_UM / fingers[device]
        if finger < rules.get("Act.a") - TOLERANCE:
            raise DrawError(f"gsb_pufsa_1: {device} has fingers under Act.a")
        if not on_grid(finger):
            raise DrawError(f"gsb_pufsa_1: {device} has fingers off the {GRID} um grid")


def draw(drawing, params):
    rules = drawing.rules
    shape = draw_frame(drawing, SITES)
    draw_psd_bands(drawing, shape)
    height = shape.height
    lower = Half(drawing, height, upper=False)
    upper = Half(drawing, height, upper=True)
    low = Wiring(lower)
    high = Wiring(upper)

    pad = pad_size(rules)
    cont_half = rules.get("Cnt.a") / 2
    space = rules.get("M1.b")
    column_gap = cont_half + space + cont_half
    poly_pad = rules.get("Cnt.a") + 2 * rules.get("Cnt.d")
    via_short = rules.get("V1.a") / 2 + rules.get("V1.c")
    via_long = rules.get("V1.a") / 2 + rules.get("V1.c1")
    m2_half = rules.get("M2.a") / 2
    m2_end = rules.get("V1.a") / 2 + rules.get("M2.c1")
    gate_space = rules.get("Gat.b")
    poly_to_activ = rules.get("Gat.d")

    fingers = count_fingers((LOAD, core_nmos(pad), INPUT_LEFT, INPUT_RIGHT, TAIL_LEFT,
                             TAIL_RIGHT, CLOCK, latch_nmos(pad), OUTPUT), DEVICES)
    check_fingers(rules, fingers)

    # Rows from the core's NMOS
    probe = Strip(rules, core_nmos(pad), fingers, nmos_base(rules), DEVICES)
    nmos_top = probe.base + max(gate.finger for gate in probe.gates())
    row = rows(rules, nmos_top, max(probe.contacts(probe.pad("VSS"))) + cont_half)

    # Place the cross-coupled contacts a gate space apart about the axis, and ON and OP on
    # columns clear of the other node's contact.
    cross_offset = (poly_pad + gate_space) / 2
    column_offset = cross_offset + column_gap

    # Lower strips, the load at the left edge
    load = Strip(rules, LOAD, fingers, row.nmos_base, DEVICES)
    load.shift(rules.get("template.edge_activ") - load.left)
    # The middle VSS pad of the core's NMOS widens to put ON and OP on their columns.
    inner = Strip(rules, ("ON", "MR1", ("VSS", pad)), fingers, row.nmos_base, DEVICES)
    middle = 2 * (column_offset - (inner.pad("VSS").left - inner.pad("ON").x))
    core = Strip(rules, core_nmos(middle), fingers, row.nmos_base, DEVICES)
    axis = load.right + rules.get("Act.b") + core.length / 2
    core.shift(axis - core.length / 2)
    left_in = Strip(rules, INPUT_LEFT, fingers, row.pmos_base, DEVICES).place_pad(
        "ON", axis - column_offset)
    right_in = Strip(rules, INPUT_RIGHT, fingers, row.pmos_base, DEVICES).place_pad(
        "OP", axis + column_offset)

    # Upper strips: the tail's T pads over the input pair's inner T pads, and each NMOS gate
    # under the PMOS gate that shares its input
    inner_t = (left_in.pad("T", 1), right_in.pad("T", 0))
    tail_left = Strip(rules, TAIL_LEFT, fingers, row.pmos_base, DEVICES).place_pad(
        "T", inner_t[0].x)
    tail_right = Strip(rules, TAIL_RIGHT, fingers, row.pmos_base, DEVICES).place_pad(
        "T", inner_t[1].x)
    clock = Strip(rules, CLOCK, fingers, row.nmos_base, DEVICES).place_gate(
        "MCN", tail_left.gate("MCP").x)
    output = Strip(rules, OUTPUT, fingers, row.nmos_base, DEVICES).place_gate(
        "MON", tail_right.gate("MOP").x)
    probe = Strip(rules, latch_nmos(pad), fingers, row.nmos_base, DEVICES)
    spread = tail_right.gate("MB3").x - tail_left.gate("MA3").x
    latch_middle = pad + spread - (probe.gate("MB1").x - probe.gate("MA1").x)
    if latch_middle < pad - TOLERANCE:
        raise DrawError("gsb_pufsa_1: the latch's NMOS do not fit under its PMOS")
    latch = Strip(rules, latch_nmos(latch_middle), fingers, row.nmos_base, DEVICES).place_gate(
        "MA1", tail_left.gate("MA3").x)

    check_strips(rules, shape.width,
                 (load, core, left_in, right_in, tail_left, tail_right, clock, latch, output),
                 (left_in, right_in, tail_left, tail_right))
    if tail_left.right + rules.get("Act.b") > tail_right.left + TOLERANCE:
        raise DrawError("gsb_pufsa_1: the tail strips overlap")
    for strip in (load, core, left_in, right_in):
        draw_strip(lower, strip)
    for strip in (tail_left, tail_right, clock, latch, output):
        draw_strip(upper, strip)

    for strip in (load, core):
        for vss in strip.pads("VSS"):
            low.pad_stripe(strip, vss, to_y=0.0)

    # ON and OP drain columns
    via_row = row.high_link + rules.get("M1.a") / 2 + space + via_long
    for net, strip in (("ON", left_in), ("OP", right_in)):
        drain = strip.pad(net)
        low.pad_stripe(core, core.pad(net), to_y=via_row)
        low.pad_stripe(strip, drain, caps=False)
        low.via_pad(drain.x, via_row)

    # Cross-coupled pair: each shared gate line branches under the other node's column to its
    # contact beside the axis.
    op_gate, on_gate = core.gate("MN3"), core.gate("MN4")
    for gate in (op_gate, on_gate):
        poly(lower, gate.left, nmos_top, gate.right, row.pmos_base)
    on_column, op_column = left_in.pad("ON").x, right_in.pad("OP").x
    op_contact, on_contact = axis - cross_offset, axis + cross_offset
    poly(lower, op_gate.left, row.cross_row - poly_pad / 2, op_contact + poly_pad / 2,
         row.cross_row + poly_pad / 2)
    poly(lower, on_contact - poly_pad / 2, row.cross_row - poly_pad / 2, on_gate.right,
         row.cross_row + poly_pad / 2)
    low.poly_contact(op_contact, row.cross_row)
    low.poly_contact(on_contact, row.cross_row)
    low.m1(op_contact, row.cross_row, op_contact, row.high_link)
    low.m1(op_contact, row.high_link, op_column, row.high_link)
    low.m1(on_contact, row.cross_row, on_contact, row.low_link)
    low.m1(on_contact, row.low_link, on_column, row.low_link)

    # X1 and X2 on the low link
    for net, strip in (("X1", left_in), ("X2", right_in)):
        drains = strip.pads(net)
        for drain in drains:
            low.pad_stripe(strip, drain, to_y=row.low_link)
        low.pad_stripe(core, core.pad(net), to_y=row.low_link)
        xs = [drain.x for drain in drains] + [core.pad(net).x]
        low.m1(min(xs), row.low_link, max(xs), row.low_link)

    # Reset gates on a Metal2 row
    bar_left, bar_right = core.gate("MR1"), core.gate("MR2")
    poly(lower, bar_left.left, nmos_top + poly_to_activ, bar_right.right,
         row.gate_row_n + poly_pad / 2)
    lower.square("GatPoly", axis, row.gate_row_n, poly_pad)
    lower.contact(axis, row.gate_row_n)
    low.via_pad(axis, row.gate_row_n, widen=2)
    for device, drain, sign in (("MR3", "X1", 1), ("MR4", "X2", -1)):
        gate = core.gate(device)
        x = core.pad(drain).x + sign * (cont_half + space + via_short)
        poly(lower, min(gate.left, x - poly_pad / 2), row.gate_row_n - poly_pad / 2,
             max(gate.right, x + poly_pad / 2), row.gate_row_n + poly_pad / 2)
        lower.contact(x, row.gate_row_n)
        low.via_pad(x, row.gate_row_n, widen=sign)

    # T track under the middle rail
    t_pads = left_in.pads("T") + right_in.pads("T")
    for strip in (left_in, right_in):
        for source in strip.pads("T"):
            low.pad_stripe(strip, source, to_y=row.tail_track, far_cap=source not in inner_t)
    low.m1(t_pads[0].x, row.tail_track, t_pads[-1].x, row.tail_track)

    # Load gate: a poly line beside the input pair up to the middle rail
    ml = load.gate("ML")
    line_right = ml.left + rules.get("Gat.a")
    supply_x = t_pads[0].left - poly_to_activ - poly_pad / 2
    poly(lower, ml.left, nmos_top, line_right, row.tail_track)
    lower.square("GatPoly", supply_x, row.tail_track, poly_pad)
    lower.contact(supply_x, row.tail_track)
    low.end_caps(supply_x, row.tail_track)
    low.m1(supply_x, row.tail_track, supply_x, row.vdd)

    # Input gates: a bar above the band, a contact below the outer finger
    pmos_top = row.pmos_base + left_in.gate("MI1").finger
    bar_bottom = pmos_top + poly_to_activ
    bl_contact = max(t_pads[0].x, line_right + gate_space + poly_pad / 2)
    input_contacts = {"MI1": bl_contact, "MI2": 2 * axis - bl_contact}
    for device, strip in (("MI1", left_in), ("MI2", right_in)):
        gates = strip.gates(device)
        poly(lower, gates[0].left, bar_bottom, gates[-1].right, bar_bottom + rules.get("Gat.a"))
        x = input_contacts[device]
        outer = min(gates, key=lambda gate: abs(gate.x - x))
        poly(lower, min(x - poly_pad / 2, outer.left), row.gate_row_p - poly_pad / 2,
             max(x + poly_pad / 2, outer.right), row.gate_row_p + poly_pad / 2)
        lower.contact(x, row.gate_row_p)
        low.side_caps(x, row.gate_row_p)

    # LOAD on the first track, beside BL, so that the block joins the two at the cell's edge
    load_pad = load.pad("LOAD")
    low.pad_stripe(load, load_pad, to_y=row.gate_row_n)
    load_track = rules.get("template.pin_offset")
    low.m1(load_pad.x, row.gate_row_n, load_track, row.gate_row_n)
    low.via_pad(load_track, row.gate_row_n, vertical=False, widen=1)
    pins = {"LOAD": (lower, load_track, 0.0, row.gate_row_n + m2_end)}

    # BL and BLB
    for net, device in (("BL", "MI1"), ("BLB", "MI2")):
        x = track(rules, input_contacts[device])
        low.m1(x, row.gate_row_p, input_contacts[device], row.gate_row_p)
        low.via_pad(x, row.gate_row_p, vertical=False, widen=1 if x > axis else -1)
        pins[net] = (lower, x, row.gate_row_n, row.gate_row_p + m2_end)

    # CLKN row, rising beside each inner T pad
    clkn_left = snap_up((pins["BL"][1] + inner_t[0].x) / 2)
    clkn_right = snap_up((pins["BLB"][1] + inner_t[1].x) / 2)
    lower.rect("Metal2", clkn_left - m2_half, row.gate_row_n - m2_half, clkn_right + m2_half,
               row.gate_row_n + m2_half)

    # Upper supplies
    for strip in (clock, latch, output):
        for vss in strip.pads("VSS"):
            high.pad_stripe(strip, vss, to_y=0.0)
    for strip in (tail_left, tail_right):
        for vdd in strip.pads("VDD"):
            high.pad_stripe(strip, vdd, to_y=row.vdd)

    # Tail: T on Metal2 columns, the gates on a bar. Each via sits on an end contact of its
    # T pad, and its pad gives that contact's enclosure.
    for strip, input_strip, below in ((tail_left, left_in, inner_t[0]),
                                      (tail_right, right_in, inner_t[1])):
        source = strip.pad("T")
        y_upper = max(strip.contacts(source))
        high.pad_stripe(strip, source, to_y=y_upper)
        high.via_pad(source.x, y_upper)
        y_lower = min(input_strip.contacts(below))
        low.via_pad(below.x, y_lower)
        drawing.rect("Metal2", source.x - m2_half, y_lower, source.x + m2_half,
                     height - y_upper)
        gates = strip.gates("MT")
        poly(upper, gates[0].left, row.gate_row_p - poly_pad / 2, gates[-1].right,
             row.gate_row_p + poly_pad / 2)
        upper.contact(source.x, row.gate_row_p)
        high.side_caps(source.x, row.gate_row_p)

    # Shared gate lines across the gap
    for nmos, device in ((clock, "MCN"), (latch, "MA1"), (latch, "MB1"), (output, "MON")):
        gate = nmos.gate(device)
        poly(upper, gate.left, row.nmos_base + gate.finger, gate.right, row.pmos_base)

    # CLKN to the tail and the columns
    clkn_n, clkn_p = clock.pad("CLKN"), tail_left.pad("CLKN")
    high.pad_stripe(clock, clkn_n, to_y=min(tail_left.contacts(clkn_p)))
    high.pad_stripe(tail_left, clkn_p)
    high.m1(clkn_p.x, row.gate_row_p, tail_left.pad("T").x, row.gate_row_p)
    # Widen the wire to the via's pad, so that no notch opens between via and column.
    upper.rect("Metal1", clkn_p.x, row.gate_row_p - via_short, clkn_left,
               row.gate_row_p + via_short)
    high.m1(tail_right.pad("T").x, row.gate_row_p, clkn_right, row.gate_row_p)
    for x in (clkn_left, clkn_right):
        high.via_pad(x, row.gate_row_p, vertical=False)
        drawing.rect("Metal2", x - m2_half, row.gate_row_n, x + m2_half,
                     height - row.gate_row_p)

    # CLK: a poly branch under the CLKN column
    clk_gate = clock.gate("MCN")
    clk_row = row.nmos_base + clk_gate.finger + poly_to_activ + poly_pad / 2
    clk_x = clkn_n.x - column_gap
    poly(upper, clk_x - poly_pad / 2, clk_row - poly_pad / 2, clk_gate.right,
         clk_row + poly_pad / 2)
    high.poly_contact(clk_x, clk_row)
    clk_track = track(rules, clk_x)
    if clk_track > clk_x:
        clk_track -= rules.get("template.site_width")
    high.m1(clk_track, clk_row, clk_x, clk_row)
    high.via_pad(clk_track, clk_row, vertical=False)
    pins["CLK"] = (upper, clk_track, row.nmos_base, clk_row + m2_end)

    # ON and OP to the latch. Each contact sits below the caps of the tail's VDD pads, with its
    # via, and clear of the latch's drain column beside it.
    vdd_pad = tail_left.pad("VDD", 1)
    on_row = min(tail_left.contacts(vdd_pad)) - cont_half - space - via_long
    for column, nmos_pad, sign, gate in ((on_column, latch.pad("QI"), -1, tail_left.gate("MA3")),
                                         (op_column, latch.pad("QN"), 1, tail_right.gate("MB3"))):
        x = nmos_pad.x + sign * (cont_half + space + via_short)
        poly(upper, min(x - poly_pad / 2, gate.left), on_row - poly_pad / 2,
             max(x + poly_pad / 2, gate.right), on_row + poly_pad / 2)
        upper.contact(x, on_row)
        high.via_pad(x, on_row, widen=sign)
        y = height - on_row
        drawing.rect("Metal2", min(x, column) - m2_half, y - m2_half, max(x, column) + m2_half,
                     y + m2_half)
        drawing.rect("Metal2", column - m2_half, via_row, column + m2_half, y)

    # NOR latch: QN gates on the output row, QI gates on the gate row
    qi_n, qi_p = latch.pad("QI"), tail_left.pad("QI")
    qn_n, qn_p = latch.pad("QN"), tail_right.pad("QN")
    ma4, ma2 = tail_left.gate("MA4"), latch.gate("MA2")
    mb4, mb2 = tail_right.gate("MB4"), latch.gate("MB2")
    qn_contact = mb2.left - gate_space - poly_pad / 2
    qi_contact = qn_p.x - column_gap
    poly(upper, ma4.left, row.output_row, ma4.right, row.pmos_base)
    poly(upper, ma2.left, row.nmos_base + ma2.finger, ma2.right, row.output_row)
    poly(upper, min(ma4.left, ma2.left), row.output_row - poly_pad / 2, qn_contact + poly_pad / 2,
         row.output_row + poly_pad / 2)
    poly(upper, mb4.left, row.gate_row_p, mb4.right, row.pmos_base)
    poly(upper, mb2.left, row.nmos_base + mb2.finger, mb2.right, row.gate_row_p)
    poly(upper, qi_contact - poly_pad / 2, row.gate_row_p - poly_pad / 2,
         max(mb4.right, mb2.right), row.gate_row_p + poly_pad / 2)
    high.poly_contact(qi_contact, row.gate_row_p)
    high.poly_contact(qn_contact, row.output_row)
    high.pad_stripe(latch, qi_n, to_y=row.gate_row_p)
    high.pad_stripe(tail_left, qi_p, to_y=row.gate_row_p)
    high.m1(qi_n.x, row.gate_row_p, qi_contact, row.gate_row_p)
    high.pad_stripe(tail_right, qn_p, to_y=row.output_row)
    high.pad_stripe(latch, qn_n, to_y=row.output_row)

    # Output inverter
    q_n, q_p = output.pad("Q"), tail_right.pad("Q")
    output_contact = q_n.x - column_gap
    mon = output.gate("MON")
    poly(upper, output_contact - poly_pad / 2, row.output_row - poly_pad / 2, mon.right,
         row.output_row + poly_pad / 2)
    high.poly_contact(output_contact, row.output_row)
    high.m1(qn_contact, row.output_row, output_contact, row.output_row)
    high.pad_stripe(output, q_n, to_y=min(tail_right.contacts(q_p)))
    high.pad_stripe(tail_right, q_p)
    q_track = track(rules, q_n.x)
    high.m1(q_n.x, row.gate_row_p, q_track, row.gate_row_p)
    high.via_pad(q_track, row.gate_row_p, vertical=False)
    pins["Q"] = (upper, q_track, row.nmos_base, row.pmos_base)

    # Signal pins
    for net, (half, x, bottom, top) in pins.items():
        drawing.pin("Metal2", net, Box(x - m2_half, min(half.y(bottom), half.y(top)),
                                       x + m2_half, max(half.y(bottom), half.y(top))))
    return shape
