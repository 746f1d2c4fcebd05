#!/usr/bin/env python3
"""Runs the pytest suite against each mutant of the measurement code, each in a copy of the tree.

A mutant is one realistic slip in one line, listed in tests/mutants/*.toml. It is caught when pytest
fails on the mutated copy. A mutant whose text is not found exactly once, or a pytest run that
neither passes nor fails (a crash, a time-out, no test collected), stops the whole run, because it
says nothing about the tests. `make mutants` runs it outside CI and writes doc/mutants.rst.
"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LISTS = ROOT / "tests" / "mutants"
PYTEST_SECONDS = 900


class MutantError(Exception):
    """A mutant that cannot be applied, or a pytest run that did not come to a verdict."""


def mutants(names=()):
    found = []
    for path in sorted(LISTS.glob("*.toml")):
        for entry in tomllib.loads(path.read_text()).get("mutant", []):
            missing = {"name", "file", "old", "new", "about"} - set(entry)
            if missing:
                raise MutantError(f"{path.name}: a mutant lacks {', '.join(sorted(missing))}")
            found.append(dict(entry, list=path.stem))
    seen = set()
    for entry in found:
        if entry["name"] in seen:
            raise MutantError(f"two mutants are named {entry['name']}")
        seen.add(entry["name"])
    if names:
        unknown = set(names) - seen
        if unknown:
            raise MutantError(f"no mutant is named {', '.join(sorted(unknown))}")
        found = [entry for entry in found if entry["name"] in names]
    return found


def tracked_files():
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, capture_output=True,
                            text=True, check=True)
    return [name for name in listed.stdout.splitlines() if (ROOT / name).is_file()]


def copy_tree(place, files):
    for name in files:
        target = place / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    # the tests read the synthesised sequencer, which make seq writes
    sequencer = ROOT / "build" / "seq"
    if not sequencer.is_dir():
        raise MutantError("build/seq is missing; run make seq first")
    shutil.copytree(sequencer, place / "build" / "seq")
    # the record writers name the revision, so the copy is a checkout of its own
    for arguments in (["init", "-q"], ["add", "-A"], ["-c", "user.name=mutants", "-c", "user.email=mutants@localhost",
                                                      "commit", "-q", "-m", "copy"]):
        subprocess.run(["git", *arguments], cwd=place, capture_output=True, check=True)


def mutate(place, entry):
    path = place / entry["file"]
    if not path.is_file():
        raise MutantError(f"{entry['name']}: {entry['file']} does not exist")
    text = path.read_text()
    count = text.count(entry["old"])
    if count != 1:
        raise MutantError(f"{entry['name']}: the old text stands {count} times in {entry['file']}")
    path.write_text(text.replace(entry["old"], entry["new"]))


def first_failure(output):
    for line in output.splitlines():
        if line.startswith("FAILED ") or line.startswith("ERROR "):
            return line.split()[1].split(" - ")[0]
    return ""


def try_mutant(entry, files):
    """("caught", first failing test) or ("missed", ""); entry None runs the tree as it is."""
    name = entry["name"] if entry else "the unmutated tree"
    with tempfile.TemporaryDirectory(prefix="poisebank_mutant_") as folder:
        place = Path(folder)
        copy_tree(place, files)
        if entry:
            mutate(place, entry)
        try:
            # test_mutants checks that each mutant's text still stands in its file, which every mutant breaks
            done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider",
                                   "--ignore=tests/test_mutants.py", "tests"],
                                  cwd=place, capture_output=True, text=True, timeout=PYTEST_SECONDS,
                                  env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})
        except subprocess.TimeoutExpired:
            raise MutantError(f"{name}: pytest ran past {PYTEST_SECONDS} s") from None
    if done.returncode == 0:
        return "missed", ""
    if done.returncode == 1:
        return "caught", first_failure(done.stdout)
    raise MutantError(f"{name}: pytest exited with {done.returncode}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def revision():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0:
        raise MutantError("not in a git checkout, so the run has no revision to name")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    return found.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def record(results, run):
    caught = sum(outcome == "caught" for _, outcome, _ in results)
    lines = [
        "Mutants of the measurement code",
        "===============================",
        "",
        ".. Written by tests/mutants/run.py (make mutants); do not edit.",
        "",
        "Each mutant is one realistic slip in one line of the measurement code, listed with its reason in",
        "tests/mutants/. The whole pytest suite is run on a copy of the tree with the mutant applied, and",
        "the mutant is caught when a test fails. A missed mutant stays listed here as a miss.",
        "",
        f"{caught} of {len(results)} mutants were caught in {run}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 22 18 12 48",
        "",
        "   * - mutant",
        "     - file",
        "     - outcome",
        "     - first failing test, or what the slip does",
    ]
    for entry, outcome, test in results:
        lines += [f"   * - {entry['name']}", f"     - {entry['file']}", f"     - {outcome}",
                  f"     - {test or entry['about']}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("names", nargs="*", help="mutants to run, by name; all when none are named")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--record", type=Path, help="write the rst record here")
    arguments = parser.parse_args()

    try:
        chosen = mutants(arguments.names)
        if not chosen:
            raise MutantError("no mutants are listed")
        files = tracked_files()
        # every mutant is judged against a suite that passes on the tree as it is
        outcome, test = try_mutant(None, files)
        if outcome != "missed":
            raise MutantError(f"the suite fails on the unmutated tree, first at {test}")
        with ThreadPoolExecutor(arguments.jobs) as pool:
            outcomes = list(pool.map(lambda entry: try_mutant(entry, files), chosen))
        run = f"revision {revision()}"
    except MutantError as failure:
        print(f"mutants: {failure}", file=sys.stderr)
        return 2

    results = [(entry, outcome, test) for entry, (outcome, test) in zip(chosen, outcomes)]
    for entry, outcome, test in results:
        print(f"{outcome:7} {entry['name']:36} {test}")
    caught = sum(outcome == "caught" for _, outcome, _ in results)
    print(f"{caught} caught, {len(results) - caught} missed")
    if arguments.record:
        arguments.record.write_text(record(results, run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
