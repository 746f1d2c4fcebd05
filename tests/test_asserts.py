"""Asserts in the tests that can pass whatever the code computes."""

import ast
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
FILES = sorted(path for path in TESTS.rglob("*.py") if "cases" not in path.relative_to(TESTS).parts[:1])


def calls(tree, name):
    for node in ast.walk(tree):
        if isinstance(node, ast.Call):
            called = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", "")
            if called == name:
                yield node


def weak_asserts(text, filename="<case>"):
    """(line, what) of each assert in text that cannot fail as written."""
    tree = ast.parse(text, filename)
    found = []
    # approx keeps an absolute tolerance of 1e-12, so 40e-15 passes for 0 unless abs is given
    found += [(node.lineno, "pytest.approx without abs=") for node in calls(tree, "approx")
              if not any(keyword.arg == "abs" for keyword in node.keywords)]
    found += [(node.lineno, "pytest.raises of any exception") for node in calls(tree, "raises")
              if node.args and isinstance(node.args[0], ast.Name) and node.args[0].id in ("Exception", "BaseException")]
    for node in ast.walk(tree):
        if isinstance(node, ast.Assert) and isinstance(node.test, (ast.Tuple, ast.Constant, ast.List)):
            found.append((node.lineno, "assert of a constant or a tuple"))
    return found


@pytest.mark.parametrize("path", FILES, ids=lambda path: str(path.relative_to(TESTS)))
def test_every_assert_can_fail(path):
    assert weak_asserts(path.read_text(), str(path)) == []


@pytest.mark.parametrize("text, what", [
    ("assert x == pytest.approx(40e-15, rel=1e-3)", "pytest.approx without abs="),
    ("assert x == approx(2.0)", "pytest.approx without abs="),
    ("with pytest.raises(Exception):\n    f()", "pytest.raises of any exception"),
    ("assert (x == 1, 'message')", "assert of a constant or a tuple"),
    ("assert True", "assert of a constant or a tuple"),
])
def test_weak_asserts_are_found(text, what):
    assert weak_asserts(text) == [(1, what)]


@pytest.mark.parametrize("text", [
    "assert x == pytest.approx(40e-15, rel=1e-3, abs=0)",
    "assert x == pytest.approx(2.0, abs=1e-9)",
    "with pytest.raises(ValueError):\n    f()",
    "assert x == (1, 2)",
])
def test_sound_asserts_pass(text):
    assert weak_asserts(text) == []
