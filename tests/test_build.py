import os

import pytest

from conftest import run_cli, signoff_extract, variant_config


def build(tmp_path, *args, env=None):
    return run_cli("build", *args, "--out", str(tmp_path / "out"), env=env)


def written(tmp_path):
    out = tmp_path / "out"
    return sorted(str(path.relative_to(out)) for path in out.rglob("*") if path.is_file())


@pytest.mark.parametrize("args, message", [
    (["--cell", "pufcell", "--w", "0.29"], "fingers under the kit's minimum width 0.15 um"),
    (["--cell", "pufcell", "--w", "0.6", "--fingers", "5"], "fingers under the kit's minimum width"),
    (["--cell", "pufcell", "--l", "0.125"], "under the kit's minimum length 0.13 um"),
    (["--cell", "pufcell", "--l", "10.005"], "over the models' maximum length 10.0 um"),
    (["--cell", "pufcell", "--l", "0.1325"], "off the 0.005 um grid"),
    (["--cell", "pufcell", "--w", "0.3025"], "off the 0.005 um grid"),
    (["--cell", "pufcell", "--w", "0.305"], "fingers off the 0.005 um grid"),
    (["--cell", "pufcell", "--fingers", "0"], "--fingers 0 is under 1"),
    (["--cell", "pufcell", "--w", "0.6", "--fingers", "3"], "draws 1 or 2 fingers"),
    (["--cell", "pufcell", "--w", "2"], "leaves no room between the NMOS and PMOS strips"),
    (["--cell", "nokit"], "unknown cell 'nokit'"),
    (["--cell", "pufcell", "--style", "interleaved"], "unknown style 'interleaved'"),
    (["--cell", "tap2h", "--l", "0.15"], "takes no parameters"),
    (["--cell", "trng", "--fingers", "1"], "takes no parameters"),
])
def test_refused_input_gives_one_line_and_writes_nothing(tmp_path, args, message):
    code, out, err = build(tmp_path, *args)
    assert code != 0
    lines = err.strip().splitlines()
    assert len(lines) == 1 and message in lines[0], err
    assert not (tmp_path / "out").exists() or written(tmp_path) == []


def test_missing_pdk_root_is_refused(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    code, _, err = build(tmp_path, "--cell", "pufcell", env=env)
    assert code != 0 and err.strip() == "gusset-bits: PDK_ROOT is not set"
    assert not (tmp_path / "out").exists()


def test_limits_themselves_are_accepted(tmp_path):
    code, out, err = build(tmp_path, "--cell", "pufcell", "--w", "0.3", "--fingers", "2", "--l", "0.13")
    assert code == 0, err
    assert written(tmp_path) == ["gds/gsb_pufcell_1.gds", "lef/gsb_pufcell_1.lef"]


def test_longest_gate_is_accepted(tmp_path):
    code, _, err = build(tmp_path, "--cell", "pufcell", "--l", "10")
    assert code == 0, err
    assert "gds/gsb_pufcell_1_l10000_f2_m.gds" in written(tmp_path)


def test_tap(tmp_path):
    code, _, err = build(tmp_path, "--cell", "tap2h")
    assert code == 0, err
    lef = (tmp_path / "out" / "lef" / "gsb_tap2h.lef").read_text()
    assert "CLASS CORE WELLTAP ;" in lef and "SITE GsbSite2H ;" in lef


def test_variant_carries_its_parameters(tmp_path):
    code, out, err = build(tmp_path, "--cell", "pufcell", "--l", "0.15")
    assert code == 0, err
    name = "gsb_pufcell_1_l150_f2_m"
    assert written(tmp_path) == [f"cdl/{name}.cdl", f"gds/{name}.gds", f"lef/{name}.lef"]
    cdl = (tmp_path / "out" / "cdl" / f"{name}.cdl").read_text()
    assert f".SUBCKT {name} RWL_N LBL VDD VSS" in cdl
    devices = [line for line in cdl.splitlines() if line.startswith("M")]
    assert len(devices) == 6
    assert all("w=300n l=150n ng=2" in line for line in devices)
    assert f"MACRO {name}" in (tmp_path / "out" / "lef" / f"{name}.lef").read_text()


def test_variant_width_and_fingers(tmp_path):
    code, _, err = build(tmp_path, "--cell", "pufcell", "--w", "0.6", "--fingers", "1")
    assert code == 0, err
    cdl = (tmp_path / "out" / "cdl" / "gsb_pufcell_1_l130_w600_f1_m.cdl").read_text()
    assert all("w=600n l=130n ng=1" in line for line in cdl.splitlines() if line.startswith("M"))


def test_variants_match_their_schematic(tmp_path):
    """signoff extract runs its layout-versus-schematic match on each variant."""
    names = []
    for args in (["--l", "0.15"], ["--w", "0.6"], ["--fingers", "1"], ["--l", "1", "--w", "0.9"]):
        code, out, err = build(tmp_path, "--cell", "pufcell", *args)
        assert code == 0, err
        names.append(out.split(":")[0])
    code, _, err = build(tmp_path, "--cell", "tap2h")
    assert code == 0, err
    config = variant_config(tmp_path, names)
    code, text = signoff_extract(tmp_path, *names, config=config)
    assert code == 0, text
    for name in names:
        assert (tmp_path / "build" / "extracted" / f"{name}.spice").is_file()
