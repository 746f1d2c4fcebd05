"""Command bench march: March C- on the whole macro, outside CI (make march)."""

import sys

from poisebank import command, raw, schedule, stretches
from poisebank.access import MeasureError

ZEROS, ONES = 0x0000, 0xFFFF
UP, DOWN = range(schedule.WORDS), range(schedule.WORDS - 1, -1, -1)

# March C-: (address order, operations), r for a read that expects the word and w for a write
ELEMENTS = (
    (UP, (("w", ZEROS),)),
    (UP, (("r", ZEROS), ("w", ONES))),
    (UP, (("r", ONES), ("w", ZEROS))),
    (DOWN, (("r", ZEROS), ("w", ONES))),
    (DOWN, (("r", ONES), ("w", ZEROS))),
    (UP, (("r", ZEROS),)),
)
STRETCH = 16


def march():
    """(accesses, expected word of each read by its index), one access an edge from the third edge."""
    accesses, expected = [], {}
    for order, operations in ELEMENTS:
        for row in order:
            for kind, word in operations:
                edge = schedule.FIRST_ACCESS + len(accesses)
                if kind == "r":
                    expected[len(accesses)] = word
                    accesses.append(schedule.Access(edge, False, row))
                else:
                    accesses.append(schedule.Access(edge, True, row, word))
    return accesses, expected


def measure(place, vdd, generator):
    accesses, expected = march()
    bounds = [(first, min(first + STRETCH, len(accesses))) for first in range(0, len(accesses), STRETCH)]
    # the checkerboard as the starting contents, so that a lost write of the first element shows
    rows = {row: schedule.checkerboard_word(row) for row in range(schedule.WORDS)}
    ring = schedule.checkerboard_word(0, inverse=True)
    wrong, reruns, _ = stretches.run(place, vdd, generator, "march", "poisebank March C-", accesses, expected,
                                            bounds, rows, ring)
    return {"accesses": len(accesses), "bits_read": len(expected) * schedule.BITS, "cells_failed": len(wrong),
            "reruns": reruns}


def main():
    return command.report("march", lambda: measure(command.folder(), command.supply(), command.stimulus_generator()),
                          (MeasureError, raw.RawError, command.CommandError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
