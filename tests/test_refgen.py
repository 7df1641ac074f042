import pytest

from conftest import ROOT, run_cli, signoff_extract, variant_config
from gusset_bits import cells, rules, spice

HAND_WRITTEN = (ROOT / "cells" / "gsb_refgen_1" / "gsb_refgen_1.cdl").read_text()


def build(tmp_path, *args):
    return run_cli("build", *args, "--out", str(tmp_path / "out"))


def written(tmp_path):
    out = tmp_path / "out"
    return sorted(str(path.relative_to(out)) for path in out.rglob("*") if path.is_file())


@pytest.mark.parametrize("args, message", [
    (["--load-ratio", "0.995"], "--load-ratio 0.995 is below 1.0"),
    (["--load-ratio", "1.01"], "gives a load finger of 0.3030 um, off the 0.005 um grid"),
    (["--load-ratio", "3.25"], "a load finger of 0.975 um does not fit under the reservoir"),
    (["--load-ratio"], "argument --load-ratio: expected one argument"),
    (["--load-ratio", "1.5x"], "argument --load-ratio: invalid number value: '1.5x'"),
    (["--load-ratio", "nan"], "argument --load-ratio: invalid number value: 'nan'"),
    (["--l", "0.13"], "gsb_refgen_1 takes no parameter --l"),
    (["--w", "0.3"], "gsb_refgen_1 takes no parameter --w"),
    (["--fingers", "2"], "gsb_refgen_1 takes no parameter --fingers"),
    (["--style", "mirrored"], "gsb_refgen_1 takes no parameter --style"),
])
def test_refused_ratio_gives_one_line_and_writes_nothing(tmp_path, args, message):
    code, _, err = build(tmp_path, "--cell", "refgen", *args)
    assert code != 0
    lines = err.strip().splitlines()
    assert len(lines) == 1 and message in lines[0], err
    assert not (tmp_path / "out").exists() or written(tmp_path) == []


@pytest.mark.parametrize("cell, name", [("pufcell", "gsb_pufcell_1"), ("tap2h", "gsb_tap2h")])
def test_ratio_on_a_cell_without_load_is_refused(tmp_path, cell, name):
    code, _, err = build(tmp_path, "--cell", cell, "--load-ratio", "1.5")
    assert code != 0
    assert err.strip() == f"gusset-bits: {name} has no load, so --load-ratio does not apply"
    assert not (tmp_path / "out").exists()


def test_default_ratio_is_the_library_cell(tmp_path):
    code, out, err = build(tmp_path, "--cell", "refgen")
    assert code == 0, err
    assert written(tmp_path) == ["gds/gsb_refgen_1.gds", "lef/gsb_refgen_1.lef"]


def lef_pins(text):
    """Each PIN of a LEF macro: its direction and its port rectangles."""
    pins = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
            pins[name] = {"direction": None, "rects": []}
        elif name and words == ["END", name]:
            name = None
        elif name and words[:1] == ["DIRECTION"]:
            pins[name]["direction"] = words[1]
        elif name and words[:1] == ["RECT"]:
            pins[name]["rects"].append(tuple(float(word) for word in words[1:5]))
    return pins


def test_read_enable_is_an_input_pin_apart_from_vref(tmp_path):
    code, _, err = build(tmp_path, "--cell", "refgen")
    assert code == 0, err
    pins = lef_pins((tmp_path / "out" / "lef" / "gsb_refgen_1.lef").read_text())
    assert list(pins) == ["RE_N", "VREF", "VDD", "VSS"]
    assert pins["RE_N"]["direction"] == "INPUT"
    assert pins["VREF"]["direction"] == "OUTPUT"
    assert pins["RE_N"]["rects"] and pins["VREF"]["rects"]
    for left, bottom, right, top in pins["RE_N"]["rects"]:
        for other_left, other_bottom, other_right, other_top in pins["VREF"]["rects"]:
            assert (right < other_left or other_right < left
                    or top < other_bottom or other_top < bottom)


@pytest.mark.parametrize("ratio, name, width", [
    ("1.0", "gsb_refgen_1_r100", "900n"),
    ("2.0", "gsb_refgen_1_r200", "1800n"),
    ("3.2", "gsb_refgen_1_r320", "2880n"),
])
def test_variant_carries_its_load(tmp_path, ratio, name, width):
    code, out, err = build(tmp_path, "--cell", "refgen", "--load-ratio", ratio)
    assert code == 0, err
    assert written(tmp_path) == [f"cdl/{name}.cdl", f"gds/{name}.gds", f"lef/{name}.lef"]
    cdl = (tmp_path / "out" / "cdl" / f"{name}.cdl").read_text()
    expected = HAND_WRITTEN.replace(".SUBCKT gsb_refgen_1 ", f".SUBCKT {name} ")
    expected = expected.replace("ML VREF VDD VSS VSS sg13_lv_nmos m=1 w=1350n ",
                                f"ML VREF VDD VSS VSS sg13_lv_nmos m=1 w={width} ")
    assert cdl == expected


@pytest.mark.parametrize("ratio, name, width", [
    (1.5, "gsb_refgen_1", 1.35),
    (1.0, "gsb_refgen_1_r100", 0.9),
    (3.2, "gsb_refgen_1_r320", 2.88),
])
def test_ratio_applies_to_each_load_finger(ratio, name, width):
    """ML has three fingers, each 0.3 um times the ratio; load_width is their sum."""
    resolved, params = cells.resolve(cells.kind("refgen"), {"load_ratio": ratio}, rules.load())
    assert resolved == name
    assert params["load_width"] == pytest.approx(width)


def test_variant_changes_the_load_alone():
    cell = cells.kind("refgen")
    text = spice.variant(HAND_WRITTEN, cell, "gsb_refgen_1_r200", {"load_width": 1.8})
    sizes = spice.devices(text, "gsb_refgen_1_r200")
    assert sizes["ML"] == {"w": 1.8, "l": 1.0, "ng": 3, "m": 1}
    assert {name: size for name, size in sizes.items() if name != "ML"} == {
        name: size for name, size in spice.devices(HAND_WRITTEN, "gsb_refgen_1").items()
        if name != "ML"}


def test_variant_without_its_load_fails():
    cell = cells.kind("refgen")
    text = HAND_WRITTEN.replace("ML VREF", "MX VREF")
    with pytest.raises(spice.SpiceError, match="no single load device ML"):
        spice.variant(text, cell, "gsb_refgen_1_r200", {"load_width": 1.8})


def test_garbled_device_line_fails():
    text = HAND_WRITTEN.replace("ng=10", "ng10")
    with pytest.raises(spice.SpiceError, match="unreadable device line"):
        spice.devices(text, "gsb_refgen_1")


def pmos(netlist, cell):
    """Each sg13_lv_pmos of an extracted netlist: terminals, gate and sizes."""
    devices = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_lv_pmos":
            fields = dict(word.split("=", 1) for word in words[6:])
            diffusion = sorted([(fields["ad"], fields["pd"]), (fields["as"], fields["ps"])])
            devices.append({"drain": words[1], "gate": words[2], "source": words[3],
                            "size": (fields["w"], fields["l"], *diffusion)})
    assert devices, f"no PMOS in the extraction of {cell}"
    return devices


def test_variants_match_and_replica_copies_the_bit(tmp_path):
    """signoff extract matches each build with its schematic. Each of the twelve replica fingers,
    two of MP1 and two of MPT in each of three units, comes out with the bit's w, l, ad, as, pd and
    ps, MP1's gates on VSS and MPT's on RE_N."""
    names = ["gsb_refgen_1"]
    for args in (["--load-ratio", "1.0"], ["--load-ratio", "2.0"], ["--load-ratio", "3.2"]):
        code, out, err = build(tmp_path, "--cell", "refgen", *args)
        assert code == 0, err
        names.append(out.split(":")[0])
    for cell in ("refgen", "pufcell", "tap2h"):
        code, _, err = build(tmp_path, "--cell", cell)
        assert code == 0, err
    config = variant_config(tmp_path, names, library_cells=("gsb_refgen_1", "gsb_pufcell_1"))
    code, text = signoff_extract(tmp_path, *names, "gsb_pufcell_1", config=config)
    assert code == 0, text
    extracted = tmp_path / "build" / "extracted"

    bit = pmos(extracted / "gsb_pufcell_1.spice", "gsb_pufcell_1")
    bit_pull_up = sorted(device["size"] for device in bit if device["gate"] == "qb"
                         and "VDD" in (device["drain"], device["source"]))
    bit_transfer = sorted(device["size"] for device in bit if device["gate"] == "RWL_N")
    assert len(bit_pull_up) == len(bit_transfer) == 2
    for name in names:
        replica = [device for device in pmos(extracted / f"{name}.spice", name)
                   if device["gate"] in ("VSS", "RE_N")]
        pull_up = sorted(device["size"] for device in replica if device["gate"] == "VSS"
                         and "VDD" in (device["drain"], device["source"]))
        transfer = sorted(device["size"] for device in replica if device["gate"] == "RE_N"
                          and "VREF" in (device["drain"], device["source"]))
        assert len(replica) == 12, name
        assert len(pull_up) == len(transfer) == 6, name
        assert pull_up == sorted(bit_pull_up * 3), name
        assert transfer == sorted(bit_transfer * 3), name
