#!/usr/bin/env python3
"""Writes doc/march.rst from the run folders that `make march` leaves."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gen_results import revision  # noqa: E402

COMMAND = "make march"
FIGURES = ("accesses", "bits_read", "cells_failed", "reruns")


def corner_result(folder):
    """(figures, elapsed minutes of its ngspice runs, last line of its log) of one corner's run folder."""
    log = folder / "command.log"
    if not log.is_file():
        return {}, None, "no command.log, so the bench did not run"
    text = log.read_text()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text) if name in FIGURES}
    seconds = [float(value) for stretch in sorted(folder.glob("march_*.log"))
               for value in re.findall(r"Total elapsed time \(seconds\) = (\S+)", stretch.read_text())]
    last = text.strip().splitlines()[-1] if text.strip() else "empty log"
    return figures, sum(seconds) / 60 if seconds else None, last


def main(run, out):
    corners = sorted(path for path in (Path(run) / "spec" / "march").glob("*") if path.is_dir())
    if not corners:
        raise SystemExit(f"gen_march: {run} holds no march run")
    rows = []
    for folder in corners:
        figures, minutes, last = corner_result(folder)
        if set(figures) != set(FIGURES):
            rows.append((folder.name, "not finished", "", "", "", "" if minutes is None else f"{minutes:.0f}", last))
            continue
        verdict = "pass" if figures["cells_failed"] == 0 else "FAIL"
        rows.append((folder.name, verdict, f"{figures['accesses']:.0f}", f"{figures['bits_read']:.0f}",
                     f"{figures['cells_failed']:.0f}", f"{minutes:.0f}", f"{figures['reruns']:.0f} reruns"))
    lines = ["March C-", "========", "",
             "The whole macro on transistors, with the extracted array, runs March C- over its 16 words with",
             "the all-zero and all-one words: a write of 0 to every word, then (read 0, write 1) and (read 1,",
             "write 0) upwards, the same two downwards, and a read of 0 from every word, one access a cycle at",
             "50 MHz. The 160 accesses run in ten stretches of 16 (poisebank/stretches.py), each started from",
             "the levels that the one before left. A cell fails when any of its reads gives a wrong Q bit, Q",
             "being sampled 0.5 ns before the next rising edge.", "",
             f"Written by doc/gen_march.py from ``{COMMAND}`` on revision {revision()}.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - result", "     - accesses", "     - bits read", "     - cells failed",
             "     - ngspice minutes, elapsed", "     - note"]
    for row in rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: gen_march.py RUN OUT")
    main(*sys.argv[1:])
