import re
import subprocess

from conftest import need, run_cli, signoff_extract

CELLS = {"pufcell": "gsb_pufcell_1", "pufsa": "gsb_pufsa_1", "refgen": "gsb_refgen_1"}


def test_swapped_latch_inputs_read_wrong_values(project_copy):
    """The fault of the plan, BL and BLB exchanged at gsb_pufsa_1, makes pufsense read the
    stored values wrong at the typical corner."""
    need("signoff")
    patch = project_copy / "tests/faults/pufsa_bl_blb_swapped.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project_copy, check=True,
                   capture_output=True)
    for short in CELLS:
        code, _, err = run_cli("build", "--cell", short, cwd=project_copy)
        assert code == 0, err
    code, text = signoff_extract(project_copy, *CELLS.values())
    assert code == 0, text
    result = subprocess.run(["signoff", "sim", "signoff/gusset.toml", "pufsense",
                             "--corner", "typ_1p20V_25C"], cwd=project_copy,
                            capture_output=True, text=True)
    found = re.findall(r"\bread_ok=([-0-9.eE+]+)", result.stdout)
    assert found, result.stdout + result.stderr
    assert [float(value) for value in found] == [0.0]
