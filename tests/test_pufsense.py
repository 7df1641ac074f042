import re
import subprocess
from pathlib import Path

from conftest import ROOT, need, run_cli, signoff_extract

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
    assert sim("signoff/gusset.toml", "pufsense", root=project_copy)["read_ok"] == 0


def sim(config, bench, corner="typ_1p20V_25C", root=ROOT):
    """Figures of one nominal run of bench at corner by `signoff sim` in the project at root, from
    the run's own log, since signoff's summary line shortens a long list of figures."""
    need("signoff")
    result = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner,
                             "--samples", "0"], cwd=root, capture_output=True, text=True)
    # Exit 1 is a missed row, which a fault's run must give; 2 is a configuration it cannot read.
    assert result.returncode in (0, 1) and f"{bench} {corner}:" in result.stdout, result.stdout + result.stderr
    log = Path(root) / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench / corner / "run.log"
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$", log.read_text(), re.M)}


def test_read_bits_end_in_the_states_that_were_set():
    figures = sim("signoff/gusset.toml", "pufread")
    assert (figures["state_one"], figures["state_zero"]) == (1.0, 0.0)
    figures = sim("signoff/gusset.toml", "pufsense")
    assert [figures[f"state_{column}"] for column in ("one1", "one2", "zero1", "zero2")] == [1, 1, 0, 0]


def test_reference_held_off_reads_wrong(tmp_path):
    """With RE_N held high the load holds VREF at VSS, so the stored-0 columns read against
    equal levels and the read must fail."""
    deck = (ROOT / "benches" / "pufsense.sp").read_text()
    enable = re.search(r"^VREN ren 0 .*$", deck, re.M)
    assert enable, "pufsense has no RE_N source"
    held = tmp_path / "pufsense_held.sp"
    held.write_text(deck[:enable.start()] + "VREN ren 0 {vdd}" + deck[enable.end():])
    config = tmp_path / "held.toml"
    config.write_text(f'include = "{ROOT}/signoff/gusset.toml"\n'
                      "[[bench]]\n"
                      'name = "pufsense_held"\n'
                      f'deck = "{held}"\n'
                      'may_fail = ["delay_one1", "delay_one2", "delay_zero1", "delay_zero2"]\n')
    figures = sim(config, "pufsense_held")
    assert figures["read_ok"] == 0
