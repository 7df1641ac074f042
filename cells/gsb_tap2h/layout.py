"""gsb_tap2h: n-tap to VDD under the middle rail, substrate taps to VSS under both outer rails."""
from gusset_bits.template import draw_frame, draw_psd_bands

SITES = 2
LEF_CLASS = "CORE WELLTAP"


def draw(drawing, params):
    rules = drawing.rules
    shape = draw_frame(drawing, SITES)
    draw_psd_bands(drawing, shape)
    half = rules.get("template.tapstrip_half_height")
    pitch = rules.get("template.site_width")
    columns = [rules.get("template.pin_offset") + k * pitch for k in range(SITES)]

    # Substrate ties under the outer rails, inside the frame's rail pSD
    for y in (0.0, shape.height):
        drawing.rect("Activ", 0.0, y - half, shape.width, y + half)
        for x in columns:
            drawing.contact(x, y)

    # Well tie under the middle rail
    drawing.rect("Activ", 0.0, shape.vdd_y - half, shape.width, shape.vdd_y + half)
    for x in columns:
        drawing.contact(x, shape.vdd_y)
    return shape
