"""Command bench checkerboard: the checkerboard and its inverse written and read back on the whole macro."""

import sys

from poisebank import command, raw, schedule, stretches
from poisebank.access import MeasureError

# (first access, end) of each stretch. Every boundary falls between two writes or two reads, so each
# change from writing to reading and back is simulated inside one stretch.
STRETCHES = ((0, 8), (8, 24), (24, 40), (40, 56), (56, 64))


def expected_words():
    """The word each read of schedule.checkerboard() expects, by the read's index."""
    accesses = schedule.checkerboard()
    reads = [index for index, entry in enumerate(accesses) if not entry.write]
    return {index: schedule.checkerboard_word(accesses[index].row, inverse=number >= schedule.WORDS)
            for number, index in enumerate(reads)}


def measure(place, vdd, generator):
    rows = {row: schedule.checkerboard_word(row, inverse=True) for row in range(schedule.WORDS)}
    # the ring holds the inverse of row 0, so a ring cell that reaches a column shows as a bit error
    ring = schedule.checkerboard_word(0, inverse=True)
    wrong, reruns, resolved = stretches.run(place, vdd, generator, "checkerboard", "poisebank checkerboard",
                                            schedule.checkerboard(), expected_words(), STRETCHES, rows, ring)
    return {"resolved_cells": resolved, "bits_ok": schedule.WORDS * schedule.BITS - len(wrong),
            "bit_errors": len(wrong), "reruns": reruns}


def main():
    return command.report("checkerboard", lambda: measure(command.folder(), command.supply(), command.stimulus_generator()),
                          (MeasureError, raw.RawError, command.CommandError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
