"""Every dimension in a layout script comes from the rule table.

A float literal other than 0.0 in a layout script is taken as a typed-in length. Integer literals
are taken as counts and multipliers, so a whole number of microns typed in is not found here.
"""
import ast
import glob

import pytest

from conftest import CASES, ROOT
from gusset_bits import rules

LAYOUT_SCRIPTS = sorted(glob.glob(str(ROOT / "cells" / "*" / "layout.py"))) + [
    str(ROOT / "gusset_bits" / "template.py")]


def typed_lengths(path):
    """(line, value) of every float literal other than 0.0."""
    tree = ast.parse(open(path).read(), filename=path)
    return [(node.lineno, node.value) for node in ast.walk(tree)
            if isinstance(node, ast.Constant) and type(node.value) is float and node.value != 0.0]


def rule_keys(path):
    """Every key given as a string to a call of get(), as rules.get("M1.b")."""
    tree = ast.parse(open(path).read(), filename=path)
    return {node.args[0].value for node in ast.walk(tree)
            if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute)
            and node.func.attr == "get" and node.args and isinstance(node.args[0], ast.Constant)}


def test_the_scripts_are_found():
    assert any(path.endswith("gsb_pufcell_1/layout.py") for path in LAYOUT_SCRIPTS)
    assert any(path.endswith("gsb_tap2h/layout.py") for path in LAYOUT_SCRIPTS)


@pytest.mark.parametrize("path", LAYOUT_SCRIPTS)
def test_no_length_is_typed_in(path):
    assert typed_lengths(path) == []


@pytest.mark.parametrize("path", LAYOUT_SCRIPTS)
def test_every_key_is_in_the_table(path):
    table = rules.load()
    assert sorted(key for key in rule_keys(path) if key not in table) == []


def test_typed_length_is_found():
    assert typed_lengths(CASES / "layout_with_length.py") == [(8, 0.18), (8, 0.18)]


def test_unknown_key_is_found():
    table = rules.load()
    keys = rule_keys(CASES / "layout_with_unknown_key.py")
    assert sorted(key for key in keys if key not in table) == ["M1.zz"]


def test_garbled_script_fails():
    with pytest.raises(SyntaxError):
        typed_lengths(CASES / "layout_garbled.py")
