import subprocess
import sys

from casefiles import CASES

HANDWRITTEN = {"make_cases.py", ".gitignore"}


def committed():
    return {path.name: path.read_bytes() for path in CASES.iterdir() if path.is_file() and path.name not in HANDWRITTEN}


def test_committed_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True, timeout=120)
    made = {path.name: path.read_bytes() for path in tmp_path.iterdir() if path.suffix != ".raw"}
    cases = committed()
    assert sorted(made) == sorted(cases), "the generator writes other files than tests/cases holds"
    differing = [name for name in sorted(made) if made[name] != cases[name]]
    assert not differing, f"regenerate with python3 tests/cases/make_cases.py: {', '.join(differing)}"


def test_cases_are_small_and_say_where_they_come_from():
    for name, content in committed().items():
        assert len(content) < 50_000, name
        assert b"tests/cases/make_cases.py" in content[:200], name
