import subprocess

import klayout.db as db
import pytest

from conftest import CASES, copy_project, run_cli, signoff_extract
from gusset_bits import symmetry
from gusset_bits.draw import kit_layers
from gusset_bits.symmetry import SymmetryError

CELL = "gsb_pufcell_1"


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
