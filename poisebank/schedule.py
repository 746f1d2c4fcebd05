"""Access sequences of the whole-macro benches, shared by the stimulus writer and the post scripts."""

from dataclasses import dataclass

WORDS = 16
BITS = 16

PERIOD = 20e-9
FIRST_EDGE = 10e-9      # CLK rises at FIRST_EDGE + k * PERIOD
RESET_RELEASE = 15e-9   # RST_N rises here, between edges 0 and 1
FIRST_ACCESS = 3        # the release synchroniser lets the third rising edge after RST_N rises through
EDGE_TIME = 100e-12

# critical_path and power start with the synchroniser preset by .ic and RST_N high, since reset has
# its own bench, so their first access is on the first edge
PRESET_FIRST_ACCESS = 0


@dataclass(frozen=True)
class Access:
    edge: int
    write: bool
    row: int
    data: int = 0


def edge_time(edge):
    return FIRST_EDGE + edge * PERIOD


def checkerboard_word(row, inverse=False):
    word = sum(((row + bit) % 2) << bit for bit in range(BITS))
    return word ^ (2 ** BITS - 1) if inverse else word


def checkerboard():
    """Write the checkerboard to every word, read it, then the same with its inverse."""
    accesses, edge = [], FIRST_ACCESS
    for inverse in (False, True):
        for write in (True, False):
            for row in range(WORDS):
                data = checkerboard_word(row, inverse) if write else 0
                accesses.append(Access(edge, write, row, data))
                edge += 1
    return accesses


def checkerboard_expected():
    """(access, expected word) for every read of checkerboard(), in order."""
    reads = [access for access in checkerboard() if not access.write]
    return [(access, checkerboard_word(access.row, index >= WORDS)) for index, access in enumerate(reads)]


CRITICAL_ROW = 15
CRITICAL_PATTERN = 0x5555
ONES_ROW = 14
ZEROS_ROW = 13


def critical_path_preset():
    """Row contents set by .ic: row 0 the inverse of row 15, row 1 equal to it, the rest the checkerboard.

    Rows 14 and 13 hold solid ones and solid zeros instead, the worst words for the split, since a
    column's blb runs beside the next column's bl.
    """
    rows = {row: checkerboard_word(row) for row in range(WORDS)}
    rows[CRITICAL_ROW] = CRITICAL_PATTERN
    rows[0] = CRITICAL_PATTERN ^ 0xFFFF
    rows[1] = CRITICAL_PATTERN
    rows[ONES_ROW] = 0xFFFF
    rows[ZEROS_ROW] = 0x0000
    return rows


def critical_path():
    """Read row 0, read row 15, write its inverse, read row 1, read row 15, then read the solid words of rows 14 and 13.

    Both reads of row 15 move every Q bit. They leave Q at 0xAAAA, so the read of row 14 moves the even
    bits and the read of row 13 all of them.
    """
    edge = PRESET_FIRST_ACCESS
    return [
        Access(edge, False, 0),
        Access(edge + 1, False, CRITICAL_ROW),
        Access(edge + 2, True, CRITICAL_ROW, CRITICAL_PATTERN ^ 0xFFFF),
        Access(edge + 3, False, 1),
        Access(edge + 4, False, CRITICAL_ROW),
        Access(edge + 5, False, ONES_ROW),
        Access(edge + 6, False, ZEROS_ROW),
    ]


def power():
    """Eight alternating writes and reads of changing data to rows spread over the array.

    Every other read returns the word just written, so the run reads fresh data as well as preset data.
    """
    accesses, edge = [], PRESET_FIRST_ACCESS
    for index in range(4):
        row = (5 * index + 2) % WORDS
        data = (0x3C5A * (index + 1)) & 0xFFFF
        accesses.append(Access(edge, True, row, data))
        accesses.append(Access(edge + 1, False, row if index % 2 else (row + 7) % WORDS))
        edge += 2
    return accesses


def power_preset():
    return {row: checkerboard_word(row) for row in range(WORDS)}


RESET_PATTERN = 0x5A5A


def reset_case_preset():
    rows = {row: checkerboard_word(row) for row in range(WORDS)}
    rows[0] = RESET_PATTERN
    rows[CRITICAL_ROW] = RESET_PATTERN ^ 0xFFFF
    return rows, RESET_PATTERN


def reset_case():
    """A read of row 15 cut short by reset, then reads of row 0 and row 15 once the synchroniser lets go."""
    start = PRESET_FIRST_ACCESS
    return [Access(start, False, CRITICAL_ROW), Access(start + 5, False, 0), Access(start + 6, False, CRITICAL_ROW)]


def reset_case_reset():
    """RST_N as (time, level): high from the start, asserted 1 ns into the read of row 15, released after two more edges.

    The release falls between edges start + 2 and start + 3, so the synchroniser lets edge start + 5 through.
    """
    start = PRESET_FIRST_ACCESS
    return [(0, 1), (edge_time(start) + 1e-9, 0), (edge_time(start + 2) + 5e-9, 1)]


def stop_time(accesses):
    return edge_time(accesses[-1].edge + 1)


# wl_skew drives act, wr, ra and wd straight into the core: a write of the critical row's inverse
# from PAIR_WRITE and a read of it from PAIR_READ. act stays high for PAIR_HIGH, which outlasts the
# read's sae and Q at ss_cold by about a nanosecond, instead of the clock's 10 ns, to keep the run
# short. ra moves from row 0 to the critical row PAIR_ADDRESS_LEAD ahead of the write, as the routed
# sequencer has it.
PAIR_WRITE = 1e-9
PAIR_READ = 7e-9
PAIR_HIGH = 3e-9
PAIR_ADDRESS_LEAD = 0.1e-9
PAIR_STOP = 11e-9


def pair_word():
    """The word that wl_skew writes into the critical row and reads back, every bit changed."""
    return critical_path_preset()[CRITICAL_ROW] ^ 0xFFFF
