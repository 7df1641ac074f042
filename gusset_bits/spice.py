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
    value = float(match.group(1))
    return value / 1000 if (match.group(2) or "").lower() == "n" else value


def _size(value):
    return f"{round(value * 1000)}n"


def variant(text, cell, name, params):
    """The cell's CDL with the subcircuit renamed and each device's sizes replaced.

    A device's width scales with the variant's width over the default's, so that
    devices of other sizes keep their ratio."""
    defaults = cell.defaults
    out = []
    devices = 0
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", cell.name]:
            inside = True
            line = line.replace(f".SUBCKT {cell.name}", f".SUBCKT {name}", 1)
        elif inside and words and words[0].upper() == ".ENDS":
            inside = False
        elif inside:
            match = DEVICE.match(line)
            if match:
                devices += 1
                fields = dict(pair.split("=", 1) for pair in match.group(2).split())
                if not {"w", "l", "ng"} <= set(fields):
                    raise SpiceError(f"{cell.name}: device line without w, l and ng: {line}")
                width = _micron(fields["w"]) * params["w"] / defaults["w"]
                fields["w"] = _size(width)
                fields["l"] = _size(params["l"])
                fields["ng"] = str(params["fingers"])
                line = match.group(1) + " " + " ".join(f"{key}={value}" for key, value in fields.items())
        out.append(line)
    if not devices:
        raise SpiceError(f"{cell.name}: no sg13_lv device in its subcircuit")
    return "\n".join(out) + "\n"
