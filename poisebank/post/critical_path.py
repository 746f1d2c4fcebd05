"""access_ns of the critical-path bench: CLK to the last of the 32 Q edges of the two reads of row 15."""

from .. import access, schedule, worst
from .common import BenchError, load, main, resolved_cells, storage_names, supply

CORE = "xdut.xcore"
STAGES = {"act": "v(xdut.act)", "wl": f"v({CORE}.wl{schedule.CRITICAL_ROW})", "sae": f"v({CORE}.sae)"}


def first_crossing(time, trace, level, start, end):
    found = [moment for moment in access.crossings(time, trace, level, +1) if start < moment <= end]
    if not found:
        raise BenchError(f"no rising crossing of {level:.3f} V between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    return found[0]


def measure():
    vdd = supply()
    bits = [f"v(q{bit})" for bit in range(schedule.BITS)]
    cells = [name for pair in storage_names() for name in pair]
    traces = load("critical_path.raw", ["v(clk)", *bits, *STAGES.values(), *cells])
    time = traces["time"]
    accesses = schedule.critical_path()
    access.check_span(time, 0, schedule.stop_time(accesses))

    cells = resolved_cells(traces, schedule.edge_time(accesses[0].edge), vdd)
    if cells != schedule.WORDS * schedule.BITS:
        raise BenchError(f"only {cells} of 256 cells are resolved when the first read starts")

    edges = access.clock_edges(time, traces["v(clk)"], vdd)
    quiet = [entry for entry in accesses if entry.write]
    for entry in quiet:
        launch = min(edges, key=lambda edge: abs(edge - schedule.edge_time(entry.edge)))
        access.held(time, {name: traces[name] for name in bits}, vdd, launch, launch + schedule.PERIOD)

    delays, figures = [], {"resolved_cells": cells}
    reads = [entry for entry in accesses if not entry.write and entry.row == schedule.CRITICAL_ROW]
    for number, entry in enumerate(reads):
        launch = min(edges, key=lambda edge: abs(edge - schedule.edge_time(entry.edge)))
        found = access.edge_delays(time, {name: traces[name] for name in bits}, vdd, launch, launch + schedule.PERIOD)
        delays += [(delay, f"{name} in read {number + 1}") for name, delay in found.items()]

        stage = {name: first_crossing(time, traces[node], vdd / 2, launch, launch + schedule.PERIOD / 2) for name, node in STAGES.items()}
        figures[f"clk_to_act_ns_{number + 1}"] = (stage["act"] - launch) * 1e9
        figures[f"act_to_wl_ns_{number + 1}"] = (stage["wl"] - stage["act"]) * 1e9
        figures[f"wl_to_sae_ns_{number + 1}"] = (stage["sae"] - stage["wl"]) * 1e9
        figures[f"sae_to_q_ns_{number + 1}"] = max(found.values()) * 1e9 - (stage["sae"] - launch) * 1e9

    if len(delays) != 2 * schedule.BITS:
        raise BenchError(f"{len(delays)} Q edges found where 32 were expected")
    value, where = worst.worst(delays, larger_is_worse=True)
    figures["q_edges"] = len(delays)
    figures["access_ns"] = value * 1e9
    print(f"worst edge: {where}")
    return figures


if __name__ == "__main__":
    main(measure)
