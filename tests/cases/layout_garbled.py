"""A layout script cut off in the middle of a call."""


def draw(drawing, params):
    drawing.rect("Metal1", 0.0,
