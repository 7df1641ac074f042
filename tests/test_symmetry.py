import subprocess
from types import SimpleNamespace

import klayout.db as db
import pytest

from conftest import CASES, copy_project, run_cli, signoff_extract
from gusset_bits import cells, symmetry
from gusset_bits.draw import kit_layers
from gusset_bits.rules import load
from gusset_bits.symmetry import SymmetryError

CELL = "gsb_pufcell_1"
LATCH = "gsb_trng_1"
LATCH_CASES = CASES / "symmetry"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """gsb_pufcell_1 and the tap built in a copy of the project, and the bit extracted there."""
    copy = copy_project(tmp_path_factory.mktemp("built") / "project")
    for cell in ("pufcell", "tap2h"):
        code, _, err = run_cli("build", "--cell", cell, cwd=copy)
        assert code == 0, err
    code, text = signoff_extract(copy, CELL)
    assert code == 0, text
    return copy


def test_built_cell_passes(built):
    result = symmetry.check(built / "build/gds" / f"{CELL}.gds",
                            built / "build/extracted" / f"{CELL}.spice", CELL)
    assert result.asymmetric == {}
    assert result.mismatch <= symmetry.CAPACITANCE_TOLERANCE
    assert result.passed


def moved_copy(source, target, dx):
    """The cell with the device layers of the lower-left NMOS finger (N1) moved by dx um."""
    layers = kit_layers()
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(CELL)
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*layers["prBoundary.boundary"]))).bbox()
    axis = (boundary.left + boundary.right) // 2
    # N1's lower finger: its drain pad, gate and half of the shared source, below the NWell
    device = db.Region(db.Box(axis - 720, 300, axis - 10, 900))
    shift = db.Trans(int(round(dx / layout.dbu)), 0)
    for name in ("Activ", "GatPoly", "Cont"):
        index = layout.layer(*layers[name + ".drawing"])
        region = db.Region(cell.shapes(index))
        moved = (region & device).transformed(shift)
        cell.shapes(index).clear()
        cell.shapes(index).insert((region - device) + moved)
    layout.write(str(target))


def test_device_moved_one_grid_step_fails(built, tmp_path):
    moved = tmp_path / f"{CELL}.gds"
    moved_copy(built / "build/gds" / f"{CELL}.gds", moved, 0.005)
    result = symmetry.check(moved, built / "build/extracted" / f"{CELL}.spice", CELL)
    assert {"Activ", "GatPoly", "Cont"} <= set(result.asymmetric)
    assert not result.passed
    assert any("not mirror images" in line for line in result.lines())


def test_fault_patch_fails_in_copy(project_copy):
    patch = project_copy / "tests/faults/pufcell_shifted_device.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project_copy, check=True,
                   capture_output=True)
    for cell in ("pufcell", "tap2h"):
        code, _, err = run_cli("build", "--cell", cell, cwd=project_copy)
        assert code == 0, err
    # The match of signoff extract is signoff's LVS: it must still pass.
    code, text = signoff_extract(project_copy, CELL)
    assert code == 0, text
    code, out, _ = run_cli("symmetry", cwd=project_copy)
    assert code == 1
    assert "device layers are not mirror images" in out


@pytest.mark.parametrize("case, passed", [
    ("netlist_q_within.spice", True),
    ("netlist_qb_within.spice", True),
    ("netlist_q_larger.spice", False),
    ("netlist_qb_larger.spice", False),
])
def test_capacitance_limit_in_both_orders(case, passed):
    caps = symmetry.node_capacitance(CASES / case)
    result = symmetry.Result(cell=CELL, axis_um=1.44, capacitance_ff=caps)
    assert result.passed is passed


@pytest.mark.parametrize("case, message", [
    ("netlist_garbled_value.spice", "unreadable capacitance"),
    ("netlist_resistor.spice", "unexpected line"),
    ("netlist_no_qb.spice", "no net qb"),
    ("netlist_qb_no_wiring.spice", "no wiring capacitance on qb"),
    ("netlist_empty.spice", "no net q, qb"),
    ("missing.spice", "cannot read the extracted netlist"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(SymmetryError, match=message):
        symmetry.node_capacitance(CASES / case)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(SymmetryError, match="cannot read the layout"):
        symmetry.device_layer_differences(tmp_path / "missing.gds", CELL)


def test_layout_without_the_cell_fails(built):
    with pytest.raises(SymmetryError, match="no cell nokit_cell"):
        symmetry.device_layer_differences(built / "build/gds" / f"{CELL}.gds", "nokit_cell")


# A synthetic cell of 6 x 7.56 um whose window x 1.0 to 5.0 um is mirrored about x = 3.0 um,
# one shape a side on each device layer.
WINDOW = (1.0, 5.0)
BOUNDARY = (0.0, 0.0, 6.0, 7.56)
MIRRORED = [
    ("Activ", (1.5, 1.0, 2.5, 1.5)), ("Activ", (3.5, 1.0, 4.5, 1.5)),
    ("GatPoly", (1.9, 0.8, 2.1, 1.7)), ("GatPoly", (3.9, 0.8, 4.1, 1.7)),
    ("Cont", (1.6, 1.2, 1.76, 1.36)), ("Cont", (4.24, 1.2, 4.4, 1.36)),
    ("pSD", (1.2, 5.0, 2.4, 6.0)), ("pSD", (3.6, 5.0, 4.8, 6.0)),
    ("NWell", (1.2, 4.0, 2.6, 6.5)), ("NWell", (3.4, 4.0, 4.8, 6.5)),
]
STEP = 0.005


def synthetic(path, shapes, name=LATCH):
    """A GDS of one cell with the boundary and the given (layer, box in um) shapes."""
    layers = kit_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    boxes = [("prBoundary.boundary", BOUNDARY)] + [(layer + ".drawing", box) for layer, box in shapes]
    for layer, box in boxes:
        cell.shapes(layout.layer(*layers[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def moved(shape, dx):
    layer, (left, bottom, right, top) = shape
    return layer, (left + dx, bottom, right + dx, top)


def test_mirrored_window_passes(tmp_path):
    gds = synthetic(tmp_path / "cell.gds", MIRRORED)
    differences, axis = symmetry.device_layer_differences(gds, LATCH, window=WINDOW)
    assert differences == {}
    assert axis == pytest.approx(3.0)


@pytest.mark.parametrize("index", range(0, len(MIRRORED), 2))
def test_shape_moved_one_grid_step_fails_on_its_layer(tmp_path, index):
    shapes = list(MIRRORED)
    shapes[index] = moved(shapes[index], STEP)
    layer, (left, bottom, right, top) = shapes[index]
    gds = synthetic(tmp_path / "cell.gds", shapes)
    differences, _ = symmetry.device_layer_differences(gds, LATCH, window=WINDOW)
    assert set(differences) == {layer}
    # The shape and its mirror image each leave a strip one step wide on both sides.
    assert differences[layer] == pytest.approx(4 * STEP * (top - bottom))


def test_unmirrored_shapes_outside_the_window_pass(tmp_path):
    outside = [("Activ", (5.2, 1.0, 5.8, 1.5)), ("GatPoly", (0.2, 0.8, 0.4, 1.7)),
               ("Cont", (5.0, 2.0, 5.5, 2.5))]   # the last one touches the window's edge
    gds = synthetic(tmp_path / "cell.gds", MIRRORED + outside)
    differences, _ = symmetry.device_layer_differences(gds, LATCH, window=WINDOW)
    assert differences == {}


@pytest.mark.parametrize("left_part, asymmetric", [
    ((0.7, 2.0, 1.5, 2.5), {}),                          # its mirror image crosses the other edge
    ((1.0, 2.0, 1.495, 2.5), {"Activ": pytest.approx(2 * STEP * 0.5)}),
    (None, {"Activ": pytest.approx(2 * 0.5 * 0.5)}),      # no mirror image
])
def test_shape_crossing_the_window_edge_is_judged(tmp_path, left_part, asymmetric):
    crossing = [("Activ", (4.5, 2.0, 5.5, 2.5))]
    if left_part:
        crossing.append(("Activ", left_part))
    gds = synthetic(tmp_path / "cell.gds", MIRRORED + crossing)
    differences, _ = symmetry.device_layer_differences(gds, LATCH, window=WINDOW)
    assert differences == asymmetric


@pytest.mark.parametrize("window, message", [
    ((1.0025, 5.0), "1.0025 off the 0.005 um grid"),
    ((1.0, 4.9999), "4.9999 off the 0.005 um grid"),
    ((-0.5, 5.0), "outside the prBoundary"),
    ((1.0, 6.5), "outside the prBoundary"),
    ((3.0, 3.0), "is empty"),
    ((5.0, 1.0), "is empty"),
    (("1.0", 5.0), "not a pair of finite numbers"),
    ((1.0,), "not a pair of finite numbers"),
    ((float("nan"), 5.0), "not a pair of finite numbers"),
    ((1.0, 1.4), "nothing on Activ in x 1 to 1.4 um"),
])
def test_window_that_cannot_be_judged_fails(tmp_path, window, message):
    gds = synthetic(tmp_path / "cell.gds", MIRRORED)
    with pytest.raises(SymmetryError, match=message):
        symmetry.device_layer_differences(gds, LATCH, window=window)


def test_cell_without_description_fails(tmp_path):
    gds = synthetic(tmp_path / "cell.gds", MIRRORED, name="gsb_pufsa_1")
    with pytest.raises(SymmetryError, match="gsb_pufsa_1 has no symmetry description"):
        symmetry.check(gds, LATCH_CASES / "netlist_ta_within.spice", "gsb_pufsa_1")
    code, out, err = run_cli("symmetry", "--cell", "gsb_pufsa_1", "--gds", str(gds),
                             "--netlist", str(LATCH_CASES / "netlist_ta_within.spice"))
    assert (code, out) == (2, "")
    assert err.count("\n") == 1 and "no symmetry description" in err


def layout_kind(window):
    """A stand-in for the latch's entry in the cell kinds, whose layout module gives window."""
    received = []

    def mirror_window(rules):
        received.append(rules)
        return window

    module = SimpleNamespace(mirror_window=mirror_window)
    kind = SimpleNamespace(name=LATCH, folder=cells.ROOT / "cells" / LATCH,
                           layout_module=lambda: module)
    return {"trng": kind}, received


def test_latch_window_comes_from_its_layout_module(tmp_path, monkeypatch):
    kinds, received = layout_kind(WINDOW)
    monkeypatch.setattr(cells, "KINDS", kinds)
    rules = load()
    gds = synthetic(tmp_path / "cell.gds", MIRRORED + [("Activ", (5.2, 1.0, 5.8, 1.5))])
    result = symmetry.check(gds, LATCH_CASES / "netlist_ta_within.spice", LATCH, rules)
    assert received == [rules]
    assert result.window_um == WINDOW
    assert result.axis_um == pytest.approx(3.0)
    assert result.passed
    assert ("wiring capacitance: TA 1.0204 fF, TB 1.0000 fF, 2.00% apart, within 2%"
            in result.lines())


@pytest.mark.parametrize("kinds, message", [
    ({}, "not a cell that gusset-bits builds"),
    (layout_kind(None)[0], "mirror_window gave no window"),
    ({"trng": SimpleNamespace(name=LATCH, layout_module=lambda: SimpleNamespace())},
     "has no mirror_window"),
])
def test_latch_without_a_window_fails(tmp_path, monkeypatch, kinds, message):
    monkeypatch.setattr(cells, "KINDS", kinds)
    gds = synthetic(tmp_path / "cell.gds", MIRRORED)
    with pytest.raises(SymmetryError, match=message):
        symmetry.check(gds, LATCH_CASES / "netlist_ta_within.spice", LATCH, load())


LATCH_PAIRS = (("ta", "tb"), ("ga", "gb"), ("da", "db"))


def test_latch_pairs():
    assert symmetry.DESCRIPTIONS[LATCH].pairs == LATCH_PAIRS
    assert symmetry.DESCRIPTIONS[CELL].pairs == (("q", "qb"),)


@pytest.mark.parametrize("pair", LATCH_PAIRS, ids="/".join)
@pytest.mark.parametrize("larger", [0, 1], ids=["first larger", "second larger"])
@pytest.mark.parametrize("passed", [True, False], ids=["just inside", "just past"])
def test_latch_capacitance_limit_in_both_orders(pair, larger, passed):
    case = f"netlist_{pair[larger]}_{'within' if passed else 'larger'}.spice"
    described = symmetry.DESCRIPTIONS[LATCH]
    caps = symmetry.node_capacitance(LATCH_CASES / case, described.nodes)
    result = symmetry.Result(cell=LATCH, axis_um=3.0, capacitance_ff=caps, pairs=described.pairs)
    assert caps[pair[larger]] > caps[pair[1 - larger]]
    assert result.mismatch == pytest.approx(0.019992 if passed else 0.020002, abs=1e-6)
    assert result.passed is passed
    lines = result.lines()
    first, second = pair[0].upper(), pair[1].upper()
    for named in LATCH_PAIRS:
        verdict = "outside" if named == pair and not passed else "within"
        assert sum(line.startswith(f"wiring capacitance: {named[0].upper()} ")
                   and f", {named[1].upper()} " in line and line.endswith(f"{verdict} 2%")
                   for line in lines) == 1
    assert lines[-1] == (f"{LATCH}: PASS" if passed else
                         f"{LATCH}: FAIL, {first} and {second} wiring capacitance differ")


def test_every_differing_pair_is_named():
    caps = {"ta": 1.0, "tb": 1.1, "ga": 2.0, "gb": 2.0, "da": 0.6, "db": 0.5}
    result = symmetry.Result(cell=LATCH, axis_um=3.0, capacitance_ff=caps, pairs=LATCH_PAIRS)
    assert result.differing == [("ta", "tb"), ("da", "db")]
    assert result.mismatch == pytest.approx(0.1 / 0.6)
    assert result.lines()[-1] == f"{LATCH}: FAIL, TA and TB, DA and DB wiring capacitance differ"


@pytest.mark.parametrize("path, message", [
    (LATCH_CASES / "netlist_no_ta.spice", "no net ta$"),
    (LATCH_CASES / "netlist_no_tb.spice", "no net tb$"),
    (LATCH_CASES / "netlist_no_ga.spice", "no net ga$"),
    (LATCH_CASES / "netlist_no_gb.spice", "no net gb$"),
    (LATCH_CASES / "netlist_no_da.spice", "no net da$"),
    (LATCH_CASES / "netlist_no_db.spice", "no net db$"),
    (CASES / "netlist_q_within.spice", "no net ta, tb, ga, gb, da, db$"),
])
def test_latch_netlist_without_its_nodes_fails(path, message):
    with pytest.raises(SymmetryError, match=message):
        symmetry.node_capacitance(path, symmetry.DESCRIPTIONS[LATCH].nodes)


# The random-bit latch as built and extracted


@pytest.fixture(scope="module")
def built_latch(tmp_path_factory):
    """gsb_trng_1 built in a copy of the project and extracted there."""
    copy = copy_project(tmp_path_factory.mktemp("latch") / "project")
    code, _, err = run_cli("build", "--cell", "trng", cwd=copy)
    assert code == 0, err
    code, text = signoff_extract(copy, LATCH)
    assert code == 0, text
    return copy


def test_built_latch_passes(built_latch):
    result = symmetry.check(built_latch / "build/gds" / f"{LATCH}.gds",
                            built_latch / "build/extracted" / f"{LATCH}.spice", LATCH)
    assert result.asymmetric == {}
    assert result.pairs == LATCH_PAIRS
    assert result.differing == []
    assert result.passed
    code, out, _ = run_cli("symmetry", "--cell", LATCH, cwd=built_latch)
    lines = out.splitlines()
    assert code == 0
    wiring = [line.split() for line in lines if line.startswith("wiring capacitance")]
    assert [(words[2], words[5]) for words in wiring] == [("TA", "TB"), ("GA", "GB"), ("DA", "DB")]
    assert all(words[-2:] == ["within", "2%"] for words in wiring)
    assert lines[-1] == f"{LATCH}: PASS"


def moved_latch_copy(source, target, dx):
    """The latch with the device layers of MNA, its gate and the pads beside it in the NMOS row
    of side A, moved by dx um. Where they lie comes from the layout module's placement."""
    rules = load()
    placement = cells.kind("trng").layout_module().place(rules)
    nmos = placement.core.nmos
    index = nmos.elements.index(nmos.gate("MNA"))
    device = nmos.elements[index - 1:index + 2]
    left = placement.axis + device[0].x - device[0].size / 2
    right = placement.axis + device[-1].x + device[-1].size / 2
    bottom = placement.core.level.nmos - rules.get("Gat.c")
    top = max(nmos.span(element)[1] for element in device)
    layers = kit_layers()
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(LATCH)
    box = db.Region(db.DBox(left, bottom, right, top).to_itype(layout.dbu))
    shift = db.Trans(round(dx / layout.dbu), 0)
    for name in ("Activ", "GatPoly", "Cont"):
        layer = layout.layer(*layers[name + ".drawing"])
        region = db.Region(cell.shapes(layer))
        selected = region & box
        assert not selected.is_empty(), f"nothing of MNA on {name}"
        cell.shapes(layer).clear()
        cell.shapes(layer).insert((region - box) + selected.transformed(shift))
    layout.write(str(target))
    return placement


def test_latch_device_moved_one_site_fails(built_latch, tmp_path):
    gds = tmp_path / f"{LATCH}.gds"
    netlist = built_latch / "build/extracted" / f"{LATCH}.spice"
    site = load().get("template.site_width")
    placement = moved_latch_copy(built_latch / "build/gds" / f"{LATCH}.gds", gds, site)
    assert placement.core.nmos.gate("MNA").x < 0
    result = symmetry.check(gds, netlist, LATCH)
    assert set(result.asymmetric) == {"Activ", "GatPoly", "Cont"}
    assert result.differing == []
    assert not result.passed
    code, out, _ = run_cli("symmetry", "--cell", LATCH, "--gds", str(gds), "--netlist",
                           str(netlist))
    assert code == 1
    assert out.splitlines()[-1] == (
        f"{LATCH}: FAIL, device layers are not mirror images about x = {placement.axis:g} um in "
        f"the window x {result.window_um[0]:g} to {result.window_um[1]:g} um")


@pytest.mark.parametrize("case", ["netlist_no_gb.spice", "netlist_no_da.spice"])
def test_latch_netlist_without_a_node_fails_in_one_line(built_latch, case):
    code, out, err = run_cli("symmetry", "--cell", LATCH, "--gds",
                             str(built_latch / "build/gds" / f"{LATCH}.gds"), "--netlist",
                             str(LATCH_CASES / case))
    assert (code, out) == (2, "")
    node = case[len("netlist_no_"):-len(".spice")]
    assert err.count("\n") == 1 and err.rstrip().endswith(f"no net {node}")
