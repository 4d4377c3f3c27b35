"""Nothing under tests/ is skipped or expected to fail: a check that cannot
run is a failure, never a pass or a silent skip (README: "No test is
skipped").  A test that needs a program fails, naming it (the `tools` mark of
tests/conftest.py).  The scan reads the syntax tree, so the names below, being
strings, do not trip it."""
from __future__ import annotations

import ast
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parents[1]
# pytest.skip(), pytest.importorskip(), pytest.xfail(), the marks skip, skipif
# and xfail, and unittest's skip decorators and SkipTest.
FORBIDDEN = {"skip", "skipif", "xfail", "importorskip", "skipIf", "skipUnless", "SkipTest"}


def scan_tests(rule) -> list[str]:
    """What rule(source, path) finds in every Python file under tests/ (this
    one and conftest.py among them, so that an empty search cannot pass)."""
    files = sorted(TESTS.rglob("*.py"))
    assert Path(__file__) in files and TESTS / "conftest.py" in files, f"{TESTS}: the scan found too few files"
    return [hit for f in files for hit in rule(f.read_text(), str(f.relative_to(TESTS.parent)))]


def forbidden(source: str, path: str) -> list[str]:
    """'path:line: expression' of each use of a forbidden name in source."""
    found = []
    for node in ast.walk(ast.parse(source, path)):
        if isinstance(node, ast.Attribute) and node.attr in FORBIDDEN:
            found.append(f"{path}:{node.lineno}: {ast.unparse(node)}")
        elif isinstance(node, ast.alias) and node.name.rsplit(".", 1)[-1] in FORBIDDEN:
            found.append(f"{path}:{node.lineno}: import of {node.name}")
    return found


@pytest.mark.parametrize("planted", [
    "import pytest\npytest.skip('no tool')\n",
    "import pytest\n@pytest.mark.skip\ndef test_a(): pass\n",
    "import pytest\n@pytest.mark.skipif(True, reason='x')\ndef test_a(): pass\n",
    "import pytest\n@pytest.mark.xfail\ndef test_a(): pass\n",
    "import pytest\npytestmark = pytest.mark.skipif(True, reason='x')\n",
    "import pytest\ndef test_a():\n    pytest.xfail('later')\n",
    "import pytest\nnp = pytest.importorskip('numpy')\n",
    "from pytest import skip\n",
    "import unittest\n@unittest.skipIf(True, 'x')\ndef test_a(): pass\n",
    "import unittest\nraise unittest.SkipTest('x')\n",
])
def test_scan_finds_a_planted_skip(planted):
    assert len(forbidden(planted, "planted.py")) == 1


def test_scan_passes_a_test_without_skips():
    assert forbidden("import pytest\n@pytest.mark.tools('yosys')\ndef test_a():\n    pytest.fail('x')\n",
                     "clean.py") == []


def test_no_test_is_skipped():
    found = scan_tests(forbidden)
    assert found == [], "skips are not allowed; fail with the missing tool's name instead:\n" + \
        "\n".join(found)
