#!/usr/bin/env python3
"""Writes doc/results.md from the tables that `make signoff` keeps in build/tables."""

import subprocess
import sys
from pathlib import Path


def revision():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if found.returncode != 0:
        raise SystemExit("gen_results: not in a git checkout, so the run has no revision to name")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return found.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(tables, out):
    tables = sorted(Path(tables).glob("*.md"))
    if not tables:
        raise SystemExit("gen_results: no tables; run make signoff first")
    lines = ["# Sign-off results", "",
             "Written by doc/gen_results.py from the tables that `make signoff` kept of its last whole run, on",
             f"revision {revision()}. Each table is the one that `signoff run` printed for its configuration.", ""]
    for table in tables:
        lines += [f"## {table.stem}", "", table.read_text().strip(), ""]
    Path(out).write_text("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: gen_results.py TABLES OUT")
    main(*sys.argv[1:])
