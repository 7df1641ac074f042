import json

import pytest

from conftest import CASES
from gusset_bits import milestone
from gusset_bits.milestone import FIRST_RELEASE_CELLS, MilestoneError


def report(failing=(), drop_checks=(), drop_cells=()):
    """A report in which every first-release item passes, but those named in failing."""
    items = [{"name": cell, "status": "pass", "text": "no violation"}
             for cell in FIRST_RELEASE_CELLS if cell not in drop_cells]
    items.append({"name": "gsb_tamper_1", "status": "pass", "text": "no violation"})
    checks = {check: {"status": "pass", "items": [dict(item) for item in items]}
              for check in ("drc", "lvs")}
    routed = ["lvs", "drc/KLayout", "gsb_tamper_1", "uses/gsb_tamper_1"]
    routed += [f"uses/{cell}" for cell in FIRST_RELEASE_CELLS]
    checks["routed"] = {"status": "pass", "items": [{"name": name, "status": "pass", "text": ""}
                                                   for name in routed]}
    checks["lock"] = {"status": "pass", "items": [{"name": "files", "status": "pass", "text": ""}]}
    checks["spec"] = {"status": "pass", "items": [
        {"name": "read_margin_high", "status": "pass", "text": ""},
        {"name": "tamper_vtrip", "status": "pass", "text": ""}]}
    for check, name in failing:
        for item in checks[check]["items"]:
            if item["name"] == name:
                item["status"] = "fail"
    for check in drop_checks:
        del checks[check]
    return {"verdict": "OPEN", "checks": checks}


def test_all_first_release_items_pass():
    text, reached = milestone.lines(report())
    assert reached and text == ["first release: reached"]


@pytest.mark.parametrize("failing", [("drc", "gsb_pufsa_1"), ("routed", "lvs"),
                                     ("routed", "uses/gsb_pufcell_1"),
                                     ("spec", "read_margin_high")])
def test_one_open_item_stops_the_release(failing):
    text, reached = milestone.lines(report(failing=[failing]))
    assert not reached
    assert text[-1] == "first release: not reached, 1 items open"
    assert failing[1] in text[0]


@pytest.mark.parametrize("failing", [("drc", "gsb_tamper_1"), ("spec", "tamper_vtrip"),
                                     ("routed", "gsb_tamper_1"), ("routed", "uses/gsb_tamper_1")])
def test_items_of_later_cells_do_not_count(failing):
    assert milestone.lines(report(failing=[failing]))[1]


def test_missing_routed_check_is_open():
    text, reached = milestone.lines(report(drop_checks=["routed"]))
    assert not reached and any("routed" in line and "not run" in line for line in text)


def test_cell_that_no_check_judged_is_open():
    text, reached = milestone.lines(report(drop_cells=["gsb_trng_1"]))
    assert not reached and any("gsb_trng_1" in line for line in text)


def test_report_file_round_trip(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report(failing=[("lvs", "gsb_refgen_1")])))
    assert not milestone.lines(milestone.load(path))[1]


@pytest.mark.parametrize("name, message", [
    ("report_garbled.json", "not a JSON report"),
    ("report_no_checks.json", "the report has no checks"),
    ("report_missing.json", "cannot read the report"),
])
def test_bad_report_fails(name, message):
    with pytest.raises(MilestoneError, match=message):
        milestone.load(CASES / name)
