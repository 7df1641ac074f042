import os

import pytest

from conftest import CASES, ROOT, run_cli
from gusset_bits import rulecheck, rules
from gusset_bits.draw import Box
from gusset_bits.rulecheck import CheckError, Marker

REPORTS = CASES / "rules"


def row(key, rule=None, kind="space", side="min", value=0.18):
    return rules.Rule(key=key, rule=rule or key, kind=kind, side=side, layers=("Metal1",),
                      value=value, section="5.16")


def structures(*rows):
    table = rules.RuleTable(rows)
    return {structure.row.key: structure for structure in rulecheck.place(table)}


def marker(structure, rule, dx=3.0, dy=3.0):
    x, y = structure.slot.left + dx, structure.slot.bottom + dy
    return Marker(rule=rule, box=Box(x, y, x + 0.1, y + 0.1))


def verdicts(placed, at=(), past=(), known=("M1.a", "M1.b", "Gat.a", "Gat.a1", "LU.b")):
    outcome = rulecheck.judge(list(placed.values()), (set(known), list(at)),
                              (set(known), list(past)))
    return outcome, {result.row.key: result for result in outcome.rows}


# Figures drawn at and past a row's value

def test_minimum_steps_below_and_maximum_steps_above():
    placed = structures(row("M1.b"), row("LU.b", kind="space", side="max", value=20.0))
    assert placed["M1.b"].figure(False) == pytest.approx(0.18)
    assert placed["M1.b"].figure(True) == pytest.approx(0.175)
    assert placed["LU.b"].figure(True) == pytest.approx(20.005)


def test_latchup_rows_sit_in_their_own_band():
    placed = structures(row("M1.b"), row("LU.b", side="max", value=20.0))
    assert placed["LU.b"].slot.top <= placed["M1.b"].slot.bottom - 20.0


def test_area_is_drawn_exactly_then_one_step_short():
    placed = structures(row("Act.d", kind="area", value=0.122))
    width, height = placed["Act.d"].figure(False)
    assert width * height == pytest.approx(0.122)
    width, height = placed["Act.d"].figure(True)
    assert width * height == pytest.approx(0.122 - width * 0.005)


def test_area_off_the_grid_is_refused():
    with pytest.raises(CheckError):
        rulecheck.area_sides(0.1220001)


# Verdicts from markers

def test_past_flagged_by_its_own_rule_passes():
    placed = structures(row("M1.b"))
    _, result = verdicts(placed, past=[marker(placed["M1.b"], "M1.b")])
    assert result["M1.b"].verdict == "pass"


def test_past_not_flagged_fails():
    placed = structures(row("M1.b"))
    _, result = verdicts(placed)
    assert result["M1.b"].verdict == "FAIL"
    assert "not flagged by M1.b" in result["M1.b"].detail


def test_past_flagged_by_another_rule_fails():
    placed = structures(row("M1.b"))
    _, result = verdicts(placed, past=[marker(placed["M1.b"], "M1.a")])
    assert result["M1.b"].verdict == "FAIL"
    assert "flagged by M1.a" in result["M1.b"].detail


def test_past_flagged_by_its_rule_and_another_fails():
    placed = structures(row("M1.b"))
    _, result = verdicts(placed, past=[marker(placed["M1.b"], "M1.b"),
                                       marker(placed["M1.b"], "M1.a")])
    assert result["M1.b"].verdict == "FAIL"


def test_marker_of_the_rule_in_another_structure_fails_both():
    placed = structures(row("M1.a", value=0.16), row("M1.b"))
    _, result = verdicts(placed, past=[marker(placed["M1.a"], "M1.b")])
    assert result["M1.a"].verdict == "FAIL"
    assert result["M1.b"].verdict == "FAIL"


def test_marker_outside_every_structure_fails_the_check():
    placed = structures(row("M1.b"))
    stray = Marker(rule="M1.b", box=Box(500.0, 500.0, 500.1, 500.1))
    outcome, result = verdicts(placed, past=[marker(placed["M1.b"], "M1.b"), stray])
    assert result["M1.b"].verdict == "pass"
    assert not outcome.passed
    assert "lies in no structure" in outcome.lines()[-2]


def test_flagged_at_value_fails():
    placed = structures(row("M1.b"))
    _, result = verdicts(placed, at=[marker(placed["M1.b"], "M1.b")],
                         past=[marker(placed["M1.b"], "M1.b")])
    assert result["M1.b"].verdict == "FAIL"
    assert "at value flagged by M1.b" in result["M1.b"].detail


def test_companion_rule_must_flag_as_well():
    placed = structures(row("Gat.a1", value=0.13))
    _, result = verdicts(placed, past=[marker(placed["Gat.a1"], "Gat.a1")])
    assert result["Gat.a1"].verdict == "FAIL"
    _, result = verdicts(placed, past=[marker(placed["Gat.a1"], "Gat.a1"),
                                       marker(placed["Gat.a1"], "Gat.a")])
    assert result["Gat.a1"].verdict == "pass"


def test_rule_unknown_to_the_deck_fails():
    placed = structures(row("M1.b", rule="M1.zz"))
    _, result = verdicts(placed, past=[marker(placed["M1.b"], "M1.b")])
    assert result["M1.b"].verdict == "FAIL"
    assert "has no rule M1.zz" in result["M1.b"].detail


def test_rule_without_a_structure_fails():
    assert "M1.zz" not in rulecheck.RECIPES
    placed = structures(row("M1.zz"))
    _, result = verdicts(placed, known=("M1.zz",))
    assert result["M1.zz"].verdict == "FAIL"
    assert "no structure is drawn" in result["M1.zz"].detail


def test_every_kit_rule_row_has_a_structure():
    table = rules.load()
    kit_rows = {row.rule for row in table if row.kind != "template"}
    assert sorted(kit_rows - set(rulecheck.RECIPES)) == []
    companions = {rule for recipe in rulecheck.RECIPES.values() for rule in recipe.also}
    assert sorted(companions - kit_rows) == []


def test_template_row_passes_clean_and_fails_flagged():
    placed = structures(row("template.rail_width", rule="M1.a", kind="template", value=0.44))
    assert not placed["template.rail_width"].past
    _, result = verdicts(placed)
    assert result["template.rail_width"].verdict == "pass"
    _, result = verdicts(placed, at=[marker(placed["template.rail_width"], "M1.b")])
    assert result["template.rail_width"].verdict == "FAIL"


# Reading the deck's report and logs

def test_report_reads():
    known, markers = rulecheck.read_report(REPORTS / "report_good.lyrdb")
    assert {"M1.a", "M1.b", "LU.a"} <= known
    spacing = next(item for item in markers if item.rule == "M1.b")
    assert spacing.box == Box(3.16, 3.0, 3.335, 3.8)


@pytest.mark.parametrize("name, message", [
    ("report_unknown_rule.lyrdb", "which the deck does not define"),
    ("report_garbled_value.lyrdb", "cannot read marker value"),
    ("report_unknown_value.lyrdb", "cannot read marker value"),
    ("report_truncated.lyrdb", "cannot read the report"),
    ("report_missing.lyrdb", "cannot read the report"),
])
def test_bad_report_fails(name, message):
    with pytest.raises(CheckError, match=message):
        rulecheck.read_report(REPORTS / name)


def test_finished_run_gives_its_report():
    report = rulecheck.run_report("gsb_rules_past.gds", REPORTS / "run_finished")
    assert report.name == "gsb_rules_past_gsb_rules_past_full.lyrdb"


@pytest.mark.parametrize("folder, message", [
    ("run_unfinished", "the sg13g2_maximal deck did not finish"),
    ("run_no_report", "wrote no report"),
    ("run_missing", "left no log"),
])
def test_unfinished_run_fails(folder, message):
    with pytest.raises(CheckError, match=message):
        rulecheck.run_report("gsb_rules_past.gds", REPORTS / folder)


def test_deck_that_writes_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rulecheck, "deck_command", lambda gds, run_dir: ["true"])
    process = rulecheck.start_deck(tmp_path / "gsb_rules_past.gds", tmp_path / "run")
    with pytest.raises(CheckError, match="left no log"):
        rulecheck.finish_deck(process, tmp_path / "gsb_rules_past.gds", tmp_path / "run")


# The kit's deck on a copy of the table with one row a step too small

@pytest.fixture(scope="module")
def deck_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    text = (ROOT / "rules" / "sg13g2.csv").read_text()
    assert "\nM1.a,M1.a,width,min,Metal1,0.16," in text
    table = folder / "sg13g2.csv"
    table.write_text(text.replace("\nM1.a,M1.a,width,min,Metal1,0.16,",
                                  "\nM1.a,M1.a,width,min,Metal1,0.155,"))
    code, out, err = run_cli("rules", "check", "--rules", str(table),
                             "--run-dir", str(folder / "run"))
    rows = [line for line in out.splitlines() if not line.startswith("rules check:")]
    lines = {line.split()[0]: line for line in rows}
    return code, out, err, lines


def test_deck_passes_minimum_rule(deck_run):
    assert deck_run[3]["M1.b"].split()[4] == "pass", deck_run[1]


def test_deck_passes_maximum_rule(deck_run):
    assert deck_run[3]["LU.b"].split()[4] == "pass", deck_run[1]


def test_deck_passes_same_net_rule(deck_run):
    assert deck_run[3]["NW.b"].split()[4] == "pass", deck_run[1]


def test_deck_passes_via2_enclosure_with_its_endcap_rule(deck_run):
    assert deck_run[3]["V2.c"].split()[4:] == ["pass", "with", "V2.c1"], deck_run[1]


def test_deck_passes_template_row(deck_run):
    assert deck_run[3]["template.rail_width"].split()[4] == "pass", deck_run[1]


def test_deck_fails_row_one_step_too_small(deck_run):
    code, out, err, lines = deck_run
    assert lines["M1.a"].split()[4] == "FAIL"
    assert "at value flagged by M1.a" in lines["M1.a"]
    assert code == 1
    assert out.splitlines()[-1].endswith("FAIL")


def test_missing_kit_fails_with_one_line(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    code, out, err = run_cli("rules", "check", "--run-dir", str(tmp_path / "run"), env=env)
    assert code == 2
    assert err.strip() == "gusset-bits: PDK_ROOT is not set"
    env["PDK_ROOT"] = str(tmp_path)
    code, out, err = run_cli("rules", "check", "--run-dir", str(tmp_path / "run"), env=env)
    assert code == 2
    assert err.strip().endswith("holds no ihp-sg13g2")
