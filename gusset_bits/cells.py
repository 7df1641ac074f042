"""The cells that can be built, their parameters, and the input guard."""
import importlib.util
import json
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .draw import TOLERANCE, DrawError, kit_file
from .rules import GRID, on_grid

ROOT = Path(__file__).resolve().parent.parent
# A load narrower than the bit line's puts the reference above a stored 1. A ratio of 1.0 itself
# is accepted, since the load-ratio fault builds it (DR-8).
MIN_LOAD_RATIO = 1.0


class ParameterError(Exception):
    """A parameter that is refused; the message is one line."""


@dataclass(frozen=True)
class CellKind:
    short: str                     # the name on the command line
    name: str                      # the library cell
    defaults: dict = field(default_factory=dict)
    styles: tuple = ()
    load: str = ""                 # the CDL's load device, whose finger width follows --load-ratio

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
    "refgen": CellKind("refgen", "gsb_refgen_1", defaults={"load_ratio": 1.5}, load="ML"),
    "tap2h": CellKind("tap2h", "gsb_tap2h"),
    "pufsa": CellKind("pufsa", "gsb_pufsa_1"),
    "trng": CellKind("trng", "gsb_trng_1"),
}


def kind(short):
    if short not in KINDS:
        raise ParameterError(f"unknown cell {short!r}; known cells: {', '.join(sorted(KINDS))}")
    return KINDS[short]


def kit_length_limit():
    """Longest channel of sg13_lv_nmos and sg13_lv_pmos in the kit's technology file, in um."""
    path = kit_file("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    try:
        parameters = json.loads(path.read_text())["techParams"]
        return min(float(parameters[key].rstrip("u")) for key in ("nmos_maxL", "pmos_maxL"))
    except (OSError, ValueError, KeyError):
        raise DrawError(f"{path}: cannot read the kit's device limits") from None


def resolve(cell, given, rules):
    """Check the given parameters against the cell, the rule table and the kit's models;
    return (name, parameters)."""
    given = {key: value for key, value in given.items() if value is not None}
    if "load_ratio" in given and not cell.load:
        raise ParameterError(f"{cell.name} has no load, so --load-ratio does not apply")
    if not cell.defaults:
        if given:
            raise ParameterError(f"{cell.name} takes no parameters ({', '.join(sorted(given))} given)")
        return cell.name, {}
    unknown = sorted(set(given) - set(cell.defaults))
    if unknown:
        raise ParameterError(f"{cell.name} takes no parameter "
                             f"{', '.join('--' + key.replace('_', '-') for key in unknown)}")
    params = dict(cell.defaults, **given)
    if cell.load:
        return resolve_load(cell, params)
    min_length = max(rules.get("Gat.a1"), rules.get("Gat.a2"))
    min_width = rules.get("Act.a")
    max_length = kit_length_limit()
    length, width, fingers, style = params["l"], params["w"], params["fingers"], params["style"]
    if style not in cell.styles:
        raise ParameterError(f"unknown style {style!r}; {cell.name} has {', '.join(cell.styles)}")
    for key, value in (("l", length), ("w", width)):
        if not on_grid(value):
            raise ParameterError(f"--{key} {value} is off the {GRID} um grid")
    if length < min_length - TOLERANCE:
        raise ParameterError(f"--l {length} is under the kit's minimum length {min_length} um")
    if length > max_length + TOLERANCE:
        raise ParameterError(f"--l {length} is over the models' maximum length {max_length} um")
    if fingers < 1:
        raise ParameterError(f"--fingers {fingers} is under 1")
    if width / fingers < min_width - TOLERANCE:
        raise ParameterError(f"--w {width} in {fingers} fingers gives fingers under "
                             f"the kit's minimum width {min_width} um")
    if not on_grid(width / fingers):
        raise ParameterError(f"--w {width} in {fingers} fingers gives fingers off the {GRID} um grid")
    if params == cell.defaults:
        return cell.name, params
    name = f"{cell.name}_l{round(length * 1000)}"
    if width != cell.defaults["w"]:
        name += f"_w{round(width * 1000)}"
    name += f"_f{fingers}_{style[0]}"
    return name, params


def resolve_load(cell, params):
    """The load width for the given load ratio; return (name, parameters).

    The ratio applies to each finger of the load. The bit line's load is the width of one of the
    CDL's load fingers over the default ratio, so that the width has one source. The parameter
    load_width is the load's whole width, its finger width times its fingers."""
    ratio = params["load_ratio"]
    if ratio < MIN_LOAD_RATIO:
        raise ParameterError(f"--load-ratio {ratio} is below {MIN_LOAD_RATIO}")
    sizes = spice.devices(spice.read(cell.cdl), cell.name)
    if cell.load not in sizes:
        raise ParameterError(f"{cell.name}: its CDL has no load device {cell.load}")
    load = sizes[cell.load]
    bit_line_load = load["w"] / load["ng"] / cell.defaults["load_ratio"]
    finger = bit_line_load * ratio
    if not on_grid(finger):
        raise ParameterError(f"--load-ratio {ratio} gives a load finger of {finger:.4f} um, "
                             f"off the {GRID} um grid")
    params = dict(params, load_width=round(finger / GRID) * GRID * load["ng"])
    if ratio == cell.defaults["load_ratio"]:
        return cell.name, params
    return f"{cell.name}_r{round(ratio * 100)}", params
