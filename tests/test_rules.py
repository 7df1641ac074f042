import pytest

from gusset_bits import rules
from gusset_bits.rules import RuleError

HEADER = "key,rule,kind,side,layers,value,section\n"
GOOD = "M1.b,M1.b,space,min,Metal1,0.18,5.16\n"


def table(tmp_path, text):
    path = tmp_path / "rules.csv"
    path.write_text(text)
    return path


def test_project_table_reads():
    table_ = rules.load()
    assert table_.get("M1.b") == pytest.approx(0.18)
    assert table_.row("LU.b").side == "max"
    assert table_.row("template.rail_width").rule == "M1.a"


def test_every_row_names_a_kit_rule_and_a_section():
    for row in rules.load():
        assert row.rule and row.section, row.key


def test_good_table(tmp_path):
    assert rules.load(table(tmp_path, HEADER + GOOD)).get("M1.b") == pytest.approx(0.18)


@pytest.mark.parametrize("text, message", [
    (HEADER + "M1.b,,space,min,Metal1,0.18,5.16\n", "empty rule"),
    (HEADER + GOOD + GOOD, "duplicate key M1.b"),
    (HEADER + "M1.b,M1.b,space,min,Metal1,0.182,5.16\n", "off the 0.005 um grid"),
    (HEADER + "M1.b,M1.b,space,min,Metal1,0.1801,5.16\n", "off the 0.005 um grid"),
    ("key,rule,kind,side,layers,value\n" + "M1.b,M1.b,space,min,Metal1,0.18\n", "missing column section"),
    (HEADER + "M1.b,M1.b,space,min,Metal1,wide,5.16\n", "is not a number"),
    (HEADER + "M1.b,M1.b,space,least,Metal1,0.18,5.16\n", "unknown side"),
    (HEADER + "M1.b,M1.b,gap,min,Metal1,0.18,5.16\n", "unknown kind"),
    (HEADER + "M1.b,M1.b,space,min,Metal1,0.18,5.16,extra\n", "more fields than columns"),
    (HEADER, "no rows"),
])
def test_bad_table_fails_with_one_line(tmp_path, text, message):
    with pytest.raises(RuleError) as error:
        rules.load(table(tmp_path, text))
    assert message in str(error.value)
    assert "\n" not in str(error.value)


def test_grid_step_values_pass(tmp_path):
    text = HEADER + "M1.b,M1.b,space,min,Metal1,0.185,5.16\nM1.d,M1.d,area,min,Metal1,0.09,5.16\n"
    assert rules.load(table(tmp_path, text)).get("M1.b") == pytest.approx(0.185)


def test_area_off_its_grid_fails(tmp_path):
    with pytest.raises(RuleError, match="off the"):
        rules.load(table(tmp_path, HEADER + "M1.d,M1.d,area,min,Metal1,0.090001,5.16\n"))


def test_unreadable_table_fails(tmp_path):
    with pytest.raises(RuleError, match="cannot read the rule table"):
        rules.load(tmp_path / "missing.csv")


def test_unknown_key_fails():
    with pytest.raises(RuleError, match="no row nokit.rule"):
        rules.load().get("nokit.rule")
