"""CDL: reading the hand-written netlists and writing a variant's sizes into a copy."""
import re

DEVICE = re.compile(r"^(M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_[np]mos)\s+(.*)$", re.I)


class SpiceError(Exception):
    """A netlist that cannot be used; the message is one line."""


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise SpiceError(f"{path}: cannot read the cell's CDL ({error.strerror})") from None


def _micron(text):
    match = re.fullmatch(r"([0-9.]+)(u|n)?", text, re.I)
    if not match:
        raise SpiceError(f"unreadable size {text!r}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise SpiceError(f"unreadable size {text!r}") from None
    return value / 1000 if (match.group(2) or "").lower() == "n" else value


def _size(value):
    return f"{round(value * 1000)}n"


def _fields(cell, line, match):
    """A device line's parameters, which must hold w, l and ng."""
    words = match.group(2).split()
    if not all("=" in word for word in words):
        raise SpiceError(f"{cell}: unreadable device line: {line}")
    fields = dict(word.split("=", 1) for word in words)
    if not {"w", "l", "ng"} <= set(fields):
        raise SpiceError(f"{cell}: device line without w, l and ng: {line}")
    return fields


def _subcircuit(text, cell):
    """Each line of the text, with the device match of the lines inside the cell's subcircuit."""
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", cell]:
            inside = True
            yield line, None
        elif inside and words and words[0].upper() == ".ENDS":
            inside = False
            yield line, None
        else:
            yield line, (DEVICE.match(line) if inside else None)


def devices(text, cell):
    """Width and length in um, finger count and multiplier of each device of the cell's
    subcircuit, by name."""
    sizes = {}
    for line, match in _subcircuit(text, cell):
        if match:
            fields = _fields(cell, line, match)
            counts = {key: fields.get(key, "1") for key in ("ng", "m")}
            for key, value in counts.items():
                if not value.isdigit() or int(value) < 1:
                    raise SpiceError(f"{cell}: unreadable count {key}={value}")
            sizes[match.group(1).split()[0]] = {"w": _micron(fields["w"]), "l": _micron(fields["l"]),
                                                "ng": int(counts["ng"]), "m": int(counts["m"])}
    if not sizes:
        raise SpiceError(f"{cell}: no sg13_lv device in its subcircuit")
    return sizes


def variant(text, cell, name, params):
    """The cell's CDL with the subcircuit renamed and the variant's sizes put in.

    In a cell with a load, the load device alone takes the variant's load width. In any other
    cell every device takes the variant's length and fingers, and its width scales with the
    variant's width over the default's, so that devices of other sizes keep their ratio."""
    defaults = cell.defaults
    out = []
    found = 0
    loads = 0
    for line, match in _subcircuit(text, cell.name):
        words = line.split()
        if words[:2] == [".SUBCKT", cell.name]:
            line = line.replace(f".SUBCKT {cell.name}", f".SUBCKT {name}", 1)
        elif match:
            found += 1
            fields = _fields(cell.name, line, match)
            if cell.load:
                if match.group(1).split()[0] != cell.load:
                    out.append(line)
                    continue
                loads += 1
                fields["w"] = _size(params["load_width"])
            else:
                width = _micron(fields["w"]) * params["w"] / defaults["w"]
                fields["w"] = _size(width)
                fields["l"] = _size(params["l"])
                fields["ng"] = str(params["fingers"])
            line = match.group(1) + " " + " ".join(f"{key}={value}" for key, value in fields.items())
        out.append(line)
    if not found:
        raise SpiceError(f"{cell.name}: no sg13_lv device in its subcircuit")
    if cell.load and loads != 1:
        raise SpiceError(f"{cell.name}: no single load device {cell.load} in its subcircuit")
    return "\n".join(out) + "\n"
