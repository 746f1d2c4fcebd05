"""Files that the README and the documents name, which must be in the tree."""

import re

import pytest

from casefiles import ROOT

NAMED = re.compile(r"(?<![\w/.])((?:doc|tests|spice|layout|benches|poisebank|signoff|rtl|model|tb|flow|synth)/"
                   r"[\w./-]*\w\.(?:in\.md|py|rst|md|png|spice|sp|sv|toml|patch|tcl|sh|csv|json|txt))(?!\w|\.\w)")
DOCUMENTS = [ROOT / "README.md", *sorted((ROOT / "doc").rglob("*.rst")), *sorted((ROOT / "doc").glob("*.md"))]


def named_files(text):
    return sorted(set(NAMED.findall(text)))


@pytest.mark.parametrize("document", DOCUMENTS, ids=lambda path: str(path.relative_to(ROOT)))
def test_named_files_exist(document):
    assert [name for name in named_files(document.read_text()) if not (ROOT / name).is_file()] == []


def test_names_are_found_whole():
    text = "see ``spice/tg8t_cell.spice``, doc/results.md and build/tables/x.md, or tests/faults/a_b.patch."
    assert named_files(text) == ["doc/results.md", "spice/tg8t_cell.spice", "tests/faults/a_b.patch"]
