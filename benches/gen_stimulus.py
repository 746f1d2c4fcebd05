#!/usr/bin/env python3
"""Types out the stimulus and initial-condition includes of the whole-macro benches."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from poisebank import schedule  # noqa: E402
from spice.gen_tg8t_array import ring_sites  # noqa: E402

HERE = Path(__file__).parent
SOURCE_OHMS = 200
HIGH = "{vdd_logic}"


def pwl(name, changes, stop):
    """A PWL source through a source resistor; changes is a list of (time, level 0 or 1), the first at 0."""
    points, level = [], changes[0][1]
    points.append(f"0 {HIGH if level else 0}")
    for time, new in changes[1:]:
        if new == level:
            continue
        points.append(f"{time:.4g} {HIGH if level else 0}")
        points.append(f"{time + schedule.EDGE_TIME:.4g} {HIGH if new else 0}")
        level = new
    points.append(f"{stop:.4g} {HIGH if level else 0}")
    body = " ".join(points)
    return [f"V{name} {name}_source 0 pwl({body})", f"Rsource_{name} {name}_source {name} {SOURCE_OHMS}"]


def clock(stop):
    changes = [(0, 0)]
    edge = 0
    while schedule.edge_time(edge) < stop:
        changes += [(schedule.edge_time(edge), 1), (schedule.edge_time(edge) + schedule.PERIOD / 2, 0)]
        edge += 1
    return pwl("clk", changes, stop)


def inputs(accesses, stop, reset=None):
    """CE, WE, A and D change at the falling edge before each access, so setup and hold are both half a period."""
    signals = {name: [(0, 0)] for name in ["ce", "we", *(f"a{i}" for i in range(4)), *(f"d{i}" for i in range(schedule.BITS))]}
    for access in accesses:
        start = schedule.edge_time(access.edge) - schedule.PERIOD / 2
        end = start + schedule.PERIOD
        levels = {"ce": 1, "we": int(access.write)}
        levels |= {f"a{i}": access.row >> i & 1 for i in range(4)}
        levels |= {f"d{i}": access.data >> i & 1 for i in range(schedule.BITS)}
        for name, level in levels.items():
            signals[name] += [(start, level), (end, 0 if name in ("ce", "we") else level)]
    out = []
    for name, changes in signals.items():
        changes.sort(key=lambda change: change[0])
        out += pwl(name, changes, stop)
    out += pwl("rst_n", reset or [(0, 0), (schedule.RESET_RELEASE, 1)], stop)
    return out


def cell_levels(prefix, rows, ring_word):
    """.ic lines for every storage node of the array: rows maps a row to its word, the ring takes ring_word."""
    out = []

    def put(instance, bit):
        high, low = ("'vdd'", "0") if bit else ("0", "'vdd'")
        out.append(f".ic v({prefix}.x{instance}.q)={high} v({prefix}.x{instance}.qb)={low}")

    for row, word in rows.items():
        for column in range(schedule.BITS):
            put(f"r{row}c{column}", word >> column & 1)
    for site, column in ring_sites():
        put(site, ring_word >> column & 1)
    return out


def latch_levels(prefix):
    return [f".ic v({prefix}.xlatch{column}.state)=0 v({prefix}.xlatch{column}.state_n)='vdd'" for column in range(schedule.BITS)]


def write(name, lines):
    header = [f"* {name}: written by benches/gen_stimulus.py, do not edit by hand"]
    (HERE / name).write_text("\n".join(header + lines) + "\n")


def storage_saves(prefix):
    nodes = [f"v({prefix}.xr{row}c{column}.{node})" for row in range(schedule.WORDS) for column in range(schedule.BITS) for node in ("q", "qb")]
    return [".save " + " ".join(nodes[start:start + 8]) for start in range(0, len(nodes), 8)]


def q_load():
    """20 fF and one flip-flop input on every Q."""
    out = []
    for bit in range(schedule.BITS):
        out.append(f"XCload_q{bit} q{bit} 0 cparasitic c=20f")
        out.append(f"xcapture{bit} capture{bit} capture_n{bit} clk q{bit} vdd vdd 0 sg13g2_dfrbp_1")
    return out


def whole_macro(name, accesses, rows, ring_word, reset=None):
    stop = schedule.stop_time(accesses)
    lines = [f".param tstop={stop:.4g}", "", "* clock and inputs"] + clock(stop) + inputs(accesses, stop, reset)
    lines += ["", "* output load"] + q_load()
    lines += ["", "* initial state"] + cell_levels("xdut.xcore.xarray", rows, ring_word) + latch_levels("xdut.xcore")
    lines += ["", "* saved nodes"] + [".save v(clk) " + " ".join(f"v(q{bit})" for bit in range(schedule.BITS))]
    lines += storage_saves("xdut.xcore.xarray")
    write(name, lines)


def main():
    inverse = {row: schedule.checkerboard_word(row, inverse=True) for row in range(schedule.WORDS)}
    # the ring holds the inverse of row 0, so a ring cell that reaches a column shows as a bit error
    ring = schedule.checkerboard_word(0, inverse=True)
    whole_macro("checkerboard_stim.sp", schedule.checkerboard(), inverse, ring)

    preset = schedule.critical_path_preset()
    whole_macro("critical_path_stim.sp", schedule.critical_path(), preset, ring)

    whole_macro("power_stim.sp", schedule.power(), schedule.power_preset(), ring)

    rows, _ = schedule.reset_case_preset()
    reset = schedule.reset_case_reset()
    whole_macro("reset_access_stim.sp", schedule.reset_case(), rows, ring, reset)

    write("leakage_ic.sp", cell_levels("xarray", schedule.power_preset(), ring))


if __name__ == "__main__":
    main()
