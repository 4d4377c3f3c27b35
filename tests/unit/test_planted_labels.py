"""Every fault planter under tests/ says so (README, "Checks and planted
faults"): a function, fixture or nested edit whose name starts with a
planting word (PLANTING_WORDS: swap_, cut_, drop_, doctored ...) begins its
docstring with LABEL.

The scan knows planters by their names alone: a planter named otherwise, or a
test that plants inline, carries the label by review and is not found here.
Tests (test_*) are left out of it: they are named for what they check, and
one named for its fault may plant it through a labelled planter.  The scan
reads the syntax tree, so the names in this file's strings do not trip it."""
from __future__ import annotations

import ast

import pytest
from test_no_skips import scan_tests

LABEL = "Deliberate test bug:"
# First words of planters' names: verbs, and participles that name their result ("planted" is left out:
# functions that judge planted faults, as test_unmet.py's planted_fault_problems, start with it).
PLANTING_WORDS = {"plant", "swap", "swapped", "cut", "damage", "damaged", "doctor", "doctored",
                  "drop", "dropped", "garble", "garbled", "break", "broken", "move", "moved", "shrink",
                  "strip", "remove", "removed", "halve", "halved", "flip", "wrong", "edited", "empty", "stale"}


def unlabelled(source: str, path: str) -> list[str]:
    """'path:line: name' of each function in source, tests left out, whose
    name starts with a planting word and whose docstring does not start with LABEL."""
    found = []
    for node in ast.walk(ast.parse(source, path)):
        if not isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)) or node.name.startswith("test_"):
            continue
        first_word = node.name.lstrip("_").split("_")[0].lower()
        if first_word in PLANTING_WORDS and not (ast.get_docstring(node) or "").startswith(LABEL):
            found.append(f"{path}:{node.lineno}: {node.name}")
    return found


# Deliberate test bugs: a planter without the label, each in its own source.
UNLABELLED = {
    "no docstring": "def swap_ports(cdl):\n    return cdl\n",
    "docstring without the label": "def _cut(text):\n    '''The text's first nine characters.'''\n    return text[:9]\n",
    "nested edit": "def test_a(kit_copy):\n    def drop_label(layout, cell):\n        pass\n",
    "participle": "def swapped_copy(cdl, out):\n    '''out: cdl with two ports swapped.'''\n",
    "fixture": "def test_a(): pass\n@pytest.fixture\ndef doctored(tmp_path):\n    '''A doctored copy.'''\n",
}


@pytest.mark.parametrize("planted", UNLABELLED.values(), ids=UNLABELLED)
def test_scan_finds_an_unlabelled_planter(planted):
    assert len(unlabelled(planted, "planted.py")) == 1


def test_scan_passes_labelled_planters_and_tests():
    source = (f"def swap_ports(cdl):\n    '''{LABEL} two ports swapped.'''\n"
              f"def test_swapped_ports_fail():\n    def cut(text):\n        '''{LABEL} the text cut.'''\n"
              "def read_report(path):\n    return path\n")
    assert unlabelled(source, "clean.py") == []


def test_every_planter_under_tests_is_labelled():
    found = scan_tests(unlabelled)
    assert found == [], f"planters whose docstring does not start with {LABEL!r}:\n" + "\n".join(found)
