import importlib.util

import pytest

from casefiles import ROOT


def harness():
    specification = importlib.util.spec_from_file_location("run_mutants", ROOT / "tests" / "mutants" / "run.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


RUN = harness()
MUTANTS = RUN.mutants()


@pytest.mark.parametrize("entry", MUTANTS, ids=lambda entry: entry["name"])
def test_mutant_still_applies(entry, tmp_path):
    """Each listed slip still stands once in its file, so make mutants tries what the list says."""
    target = tmp_path / entry["file"]
    target.parent.mkdir(parents=True)
    target.write_text((ROOT / entry["file"]).read_text())
    RUN.mutate(tmp_path, entry)
    assert target.read_text() != (ROOT / entry["file"]).read_text()


def test_text_found_twice_is_refused(tmp_path):
    (tmp_path / "code.py").write_text("x = 1\nx = 1\n")
    entry = {"name": "twice", "file": "code.py", "old": "x = 1", "new": "x = 2"}
    with pytest.raises(RUN.MutantError, match="stands 2 times"):
        RUN.mutate(tmp_path, entry)


def test_text_not_found_is_refused(tmp_path):
    (tmp_path / "code.py").write_text("x = 1\n")
    entry = {"name": "gone", "file": "code.py", "old": "y = 1", "new": "y = 2"}
    with pytest.raises(RUN.MutantError, match="stands 0 times"):
        RUN.mutate(tmp_path, entry)


def test_unknown_name_is_refused():
    with pytest.raises(RUN.MutantError, match="nokit_mutant"):
        RUN.mutants(["nokit_mutant"])


def test_first_failure_names_the_test():
    output = "....F\nFAILED tests/test_power.py::test_right - AssertionError: 1 != 2\n1 failed, 4 passed in 1.0s\n"
    assert RUN.first_failure(output) == "tests/test_power.py::test_right"
