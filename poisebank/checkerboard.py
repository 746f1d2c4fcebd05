"""Command bench checkerboard: the checkerboard and its inverse written and read back on the whole macro."""

import sys

from poisebank import command, raw, read_cycle, schedule, stretches
from poisebank.access import MeasureError
from poisebank.post import common

# (first access, end) of each stretch. Every boundary falls between two writes or two reads, so each
# change from writing to reading and back is simulated inside one stretch.
STRETCHES = ((0, 8), (8, 24), (24, 40), (40, 56), (56, 64))


def expected_words():
    """The word each read of schedule.checkerboard() expects, by the read's index."""
    accesses = schedule.checkerboard()
    reads = [index for index, entry in enumerate(accesses) if not entry.write]
    return {index: schedule.checkerboard_word(accesses[index].row, inverse=number >= schedule.WORDS)
            for number, index in enumerate(reads)}


def finished_run(place, index):
    """The raw file of the run that finished a stretch.

    A stretch is run again only after a run that stopped, so the last of its decks in the folder is
    the one that finished.
    """
    names = [f"checkerboard_{index}"] + [f"checkerboard_{index}_rerun{rerun}" for rerun in range(1, len(stretches.SETTINGS))]
    written = [name for name in names if (place / f"{name}.sp").is_file()]
    if not written:
        raise stretches.BenchError(f"stretch {index + 1} left no deck in {place}")
    return place / f"{written[-1]}.raw"


def read_path(place, vdd):
    """Stray rising edges and the time of precharge with a wordline pair open, over all the stretches."""
    stray, overlap = 0, 0.0
    for index, (first, end) in enumerate(STRETCHES):
        chosen, _ = stretches.stretch(schedule.checkerboard(), expected_words(), first, end)
        traces = raw.read(finished_run(place, index))
        count, notes = read_cycle.stray_edges(traces, chosen, vdd)
        for note in notes:
            print(f"stray edge in stretch {index + 1}: {note}", file=sys.stderr)
        stray += count
        overlap += read_cycle.precharge_overlap(traces, vdd)
    return stray, overlap


def measure(place, vdd, generator):
    rows = {row: schedule.checkerboard_word(row, inverse=True) for row in range(schedule.WORDS)}
    # the ring holds the inverse of row 0, so a ring cell that reaches a column shows as a bit error
    ring = schedule.checkerboard_word(0, inverse=True)
    wrong, reruns, resolved = stretches.run(place, vdd, generator, "checkerboard", "poisebank checkerboard",
                                            schedule.checkerboard(), expected_words(), STRETCHES, rows, ring)
    stray, overlap = read_path(place, vdd)
    return {"resolved_cells": resolved, "bits_ok": schedule.WORDS * schedule.BITS - len(wrong),
            "bit_errors": len(wrong), "reruns": reruns, "stray_edges": stray, "precharge_overlap_ps": overlap * 1e12}


def main():
    return command.report("checkerboard", lambda: measure(command.folder(), command.supply(), command.stimulus_generator()),
                          (MeasureError, raw.RawError, command.CommandError, common.BenchError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
