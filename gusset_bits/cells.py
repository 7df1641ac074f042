"""The cells that can be built, their parameters, and the input guard."""
import importlib.util
import json
from dataclasses import dataclass, field
from pathlib import Path

from .draw import DrawError, kit_file
from .rules import GRID, on_grid

ROOT = Path(__file__).resolve().parent.parent


class ParameterError(Exception):
    """A parameter that is refused; the message is one line."""


@dataclass(frozen=True)
class CellKind:
    short: str                     # the name on the command line
    name: str                      # the library cell
    defaults: dict = field(default_factory=dict)
    styles: tuple = ()

    @property
    def folder(self):
        return ROOT / "cells" / self.name

    @property
    def cdl(self):
        return self.folder / f"{self.name}.cdl"

    def layout_module(self):
        path = self.folder / "layout.py"
        spec = importlib.util.spec_from_file_location(f"gusset_layout_{self.short}", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module


KINDS = {
    "pufcell": CellKind("pufcell", "gsb_pufcell_1",
                        defaults={"l": 0.13, "w": 0.3, "fingers": 2, "style": "mirrored"},
                        styles=("mirrored",)),
    "tap2h": CellKind("tap2h", "gsb_tap2h"),
}


def kind(short):
    if short not in KINDS:
        raise ParameterError(f"unknown cell {short!r}; known cells: {', '.join(sorted(KINDS))}")
    return KINDS[short]


def kit_device_limits():
    """Width and length limits of sg13_lv_nmos and sg13_lv_pmos from the kit's technology file."""
    path = kit_file("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    try:
        parameters = json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError):
        raise DrawError(f"{path}: cannot read the kit's device limits") from None

    def micron(key):
        return float(parameters[key].rstrip("u"))

    return {"min_w": max(micron("nmos_minW"), micron("pmos_minW")),
            "min_l": max(micron("nmos_minL"), micron("pmos_minL")),
            "max_l": min(micron("nmos_maxL"), micron("pmos_maxL"))}


def resolve(cell, given):
    """Check the given parameters against the cell and the kit; return (name, parameters)."""
    given = {key: value for key, value in given.items() if value is not None}
    if not cell.defaults:
        if given:
            raise ParameterError(f"{cell.name} takes no parameters ({', '.join(sorted(given))} given)")
        return cell.name, {}
    unknown = sorted(set(given) - set(cell.defaults))
    if unknown:
        raise ParameterError(f"{cell.name} takes no parameter {', '.join(unknown)}")
    params = dict(cell.defaults, **given)
    limits = kit_device_limits()
    length, width, fingers, style = params["l"], params["w"], params["fingers"], params["style"]
    if style not in cell.styles:
        raise ParameterError(f"unknown style {style!r}; {cell.name} has {', '.join(cell.styles)}")
    for key, value in (("l", length), ("w", width)):
        if not on_grid(value):
            raise ParameterError(f"--{key} {value} is off the {GRID} um grid")
    if length < limits["min_l"] - 1e-9:
        raise ParameterError(f"--l {length} is under the kit's minimum length {limits['min_l']} um")
    if length > limits["max_l"] + 1e-9:
        raise ParameterError(f"--l {length} is over the models' maximum length {limits['max_l']} um")
    if fingers < 1:
        raise ParameterError(f"--fingers {fingers} is under 1")
    if width / fingers < limits["min_w"] - 1e-9:
        raise ParameterError(f"--w {width} in {fingers} fingers gives fingers under "
                             f"the kit's minimum width {limits['min_w']} um")
    if not on_grid(width / fingers):
        raise ParameterError(f"--w {width} in {fingers} fingers gives fingers off the {GRID} um grid")
    if params == cell.defaults:
        return cell.name, params
    name = f"{cell.name}_l{round(length * 1000)}"
    if width != cell.defaults["w"]:
        name += f"_w{round(width * 1000)}"
    name += f"_f{fingers}_{style[0]}"
    return name, params
