"""A layout script with one length typed in: the Metal1 space below does not come from the table."""


def draw(drawing, params):
    rules = drawing.rules
    width = rules.get("M1.a")
    drawing.rect("Metal1", 0.0, 0.0, width, 2 * width)
    drawing.rect("Metal1", width + 0.18, 0.0, 2 * width + 0.18, 2 * width)
