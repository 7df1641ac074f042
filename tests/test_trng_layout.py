"""The random-bit latch's drawing: its sizes come from the CDL, and its mirror window."""
import importlib.util

import pytest

from conftest import ROOT, copy_project, run_cli
from gusset_bits import rules
from gusset_bits.rules import on_grid

CELL = "gsb_trng_1"


def layout_module(root=ROOT):
    spec = importlib.util.spec_from_file_location("trng_layout", root / "cells" / CELL / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_mirror_window_is_centred_on_the_core():
    table = rules.load()
    layout = layout_module()
    left, right = layout.mirror_window(table)
    placement = layout.place(table)
    assert on_grid(left) and on_grid(right)
    assert (left + right) / 2 == pytest.approx(placement.axis)
    assert 0 < left < right < placement.sites * table.get("template.site_width")
    # Both coarse arrays and the core lie inside it, the fine legs and the inverters outside.
    assert placement.axis - placement.arrays["A"].end == pytest.approx(left)
    assert placement.fine.end < left
    assert placement.inverters.start > right


@pytest.mark.parametrize("old, new, message", [
    ("MCA1 GA TRIM[1] HA VSS sg13_lv_nmos m=2 w=150n l=5000n",
     "MCA1 GA TRIM[1] HA VSS sg13_lv_nmos m=2 w=150n l=4995n", "the legs of one array differ"),
    ("MFI0 HA TRIM[6] VSS VSS sg13_lv_nmos m=1 w=150n l=4200n ng=1",
     "MFI0 HA TRIM[6] VSS VSS sg13_lv_nmos m=1 w=150n l=4200n ng=2", "more than one finger"),
    ("MCA0 GA TRIM[0] HA VSS sg13_lv_nmos m=1 w=150n l=5000n ng=1",
     "MCA0 GA TRIM[0] HA VSS sg13_lv_nmos m=1 w=150n l=5000n ng=x", "unreadable count ng=x"),
])
def test_a_cdl_the_drawing_cannot_follow_is_refused(tmp_path, old, new, message):
    copy = copy_project(tmp_path / "project")
    cdl = copy / "cells" / CELL / f"{CELL}.cdl"
    text = cdl.read_text()
    assert old in text
    cdl.write_text(text.replace(old, new))
    code, _, err = run_cli("build", "--cell", "trng", "--out", str(tmp_path / "out"), cwd=copy)
    assert code != 0
    lines = err.strip().splitlines()
    assert len(lines) == 1 and message in lines[0], err
    assert not (tmp_path / "out").exists()
