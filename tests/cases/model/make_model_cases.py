#!/usr/bin/env python3
"""Types out the model bench's test inputs in tests/cases/model, or in the folder given as the only argument."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
MARK = "Written by tests/cases/model/make_model_cases.py"


def read_line(number, access, word, unknown=0, moves=1):
    return f"model read {number}: access_ns {access} moves {moves} q {word} unknown {unknown}"


TRAILER = ["- model_read.sv:51: Verilog $finish", "- Verilator: $finish at 329ns; walltime 0.000 s"]

LOGS = {
    "log_good.txt": [read_line(1, "2.1620", "aaaa"), read_line(2, "2.3000", "5555")],
    "log_unknown.txt": [read_line(1, "2.1620", "aaaa", unknown=1), read_line(2, "2.1620", "5555")],
    "log_wrong_word.txt": [read_line(1, "2.1620", "aaaa"), read_line(2, "2.1620", "5554")],
    "log_x_word.txt": [read_line(1, "2.1620", "aaaa"), read_line(2, "2.1620", "xxxx")],
    "log_one_read.txt": [read_line(1, "2.1620", "aaaa")],
    "log_no_change.txt": [read_line(1, "-1.0000", "aaaa", moves=0), read_line(2, "2.1620", "5555")],
    "log_two_moves.txt": [read_line(1, "2.1620", "aaaa", moves=2), read_line(2, "2.1620", "5555")],
    "log_garbled.txt": ["model read 1: access_ns 2.16.20 moves 1 q aaaa unknown 0", read_line(2, "2.1620", "5555")],
    "log_empty.txt": [],
}

# Capacitors of a cut-down extraction: bl15 carries 12 + 3.5 + 0.2 + 1.3 = 17 fF, blb15 0.2 + 9 = 9.2 fF,
# bl14 4 fF. A capacitor between bl15 and blb15 counts on both.
ARRAY = [
    ".subckt tg8t_array bl14 bl15 blb14 blb15 wl15 wlb15 dwl vddc vss",
    "X0 xr15c15_q wl15 bl15 vss sg13_lv_nmos ad=56.25f pd=0.71u as=0.1005p ps=1.34u w=0.15u l=0.13u",
    "Cw0 bl15 vss 12e-15",
    "Cw1 bl15 vddc 3.5e-15",
    "Cw2 bl15 blb15 0.2e-15",
    "Cw3 wl15 bl15 1.3e-15",
    "Cw4 blb15 vss 9e-15",
    "Cw5 bl14 vss 4e-15",
    "Cw6 dwl vss 30e-15",
    "Cw7 dwl vddc",
    "+ 2.8e-15",
    ".ends tg8t_array",
]

SCHEMATIC = [
    ".subckt tg8t_array bl15 blb15 wl15 wlb15 dwl vddc vss",
    "xr15c15 bl15 blb15 wl15 wlb15 vddc vss tg8t_cell",
    ".ends tg8t_array",
]

GARBLED = [
    ".subckt tg8t_array bl15 blb15 wl15 wlb15 dwl vddc vss",
    "Cw0 bl15 vss twelve",
    ".ends tg8t_array",
]


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, lines in LOGS.items():
        (folder / name).write_text("\n".join([f"* {MARK}", *lines, *TRAILER]) + "\n")
    for name, lines in (("array_extracted.spice", ARRAY), ("array_schematic.spice", SCHEMATIC),
                        ("array_garbled.spice", GARBLED)):
        (folder / name).write_text("\n".join([f"* {MARK}", *lines]) + "\n")


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else HERE)
