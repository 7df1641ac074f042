"""A layout script that asks the table for a row it does not have."""


def draw(drawing, params):
    rules = drawing.rules
    drawing.rect("Metal1", 0.0, 0.0, rules.get("M1.a"), rules.get("M1.zz"))
