"""The sequencer's stock OpenROAD flow, and the figures of its routed design."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
GROUPS = {
    "ra": [f"ra[{bit}]" for bit in range(4)],
    "wr": ["wr"],
    "wd": [f"wd[{bit}]" for bit in range(16)],
}
ROUTE_LOG = "logs/ihp-sg13g2/poisebank_seq/base/5_2_route.log"

NUMBER = r"-?\d+(?:\.\d+)?"
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
# report_arrival: (clock edge) r min:max f min:max, with --- where there is none
ARRIVAL = re.compile(rf"^\((\S+) ([\^v])\) r ({NUMBER}|---):({NUMBER}|---) f ({NUMBER}|---):({NUMBER}|---)$")


class FlowError(Exception):
    """A flow that failed, or a report that is missing or can't be read."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text} is not a finite number")
    return value


def route_violations(path):
    """Violations after the last iteration of the detailed router."""
    counts = []
    for line in read(path).splitlines():
        if line.strip().startswith("[INFO DRT-0199]"):
            match = VIOLATIONS.match(line.strip())
            if not match:
                raise FlowError(f"{path}: can't read '{line.strip()}'")
            counts.append(int(match[1]))
    if not counts:
        raise FlowError(f"{path}: no count of detailed-route violations")
    return counts[-1]


def arrival(lines, where):
    """report_arrival lines of one pin as {(clock, edge): (rise_min, rise_max, fall_min, fall_max)}."""
    edges = {}
    for line in lines:
        match = ARRIVAL.match(line.strip())
        if not match:
            raise FlowError(f"{where}: can't read '{line}'")
        values = tuple(None if text == "---" else number(text, where) for text in match.groups()[2:])
        edges[match[1], match[2]] = values
    if not edges:
        raise FlowError(f"{where}: no arrival")
    return edges


def corner_report(path, corner):
    """Worst slacks and port arrivals from report.tcl's log of one corner."""
    lines = read(path).splitlines()
    names = [line.split()[1:] for line in lines if line.startswith("corner ")]
    if names != [[corner]]:
        raise FlowError(f"{path}: not the report of the {corner} corner alone")

    slacks = {}
    for kind in ("max", "min"):
        found = [line for line in lines if line.startswith(f"worst slack {kind}")]
        if len(found) != 1:
            raise FlowError(f"{path}: {len(found)} lines of worst slack {kind}")
        parts = found[0].split()
        if len(parts) != 4:
            raise FlowError(f"{path}: can't read '{found[0]}'")
        slacks[kind] = number(parts[3], path)

    # an arrival block runs from its 'arrival PORT' line to the next one, a blank line or a path report
    arrivals = {}
    port = None
    for line in lines:
        if line.startswith("arrival "):
            port = line.split(maxsplit=1)[1].strip()
            if port in arrivals:
                raise FlowError(f"{path}: two arrivals of {port}")
            arrivals[port] = []
        elif not line.strip() or line.startswith("Startpoint:"):
            port = None
        elif port:
            arrivals[port].append(line)
    return slacks, {name: arrival(block, f"{path}, {name}") for name, block in arrivals.items()}


def act_rise(arrivals, where):
    """Earliest rise of act, as the generated clock that the SDC puts on it."""
    if "act" not in arrivals:
        raise FlowError(f"{where}: no arrival of act")
    rises = [values[0] for (clock, edge), values in arrivals["act"].items() if edge == "^" and values[0] is not None]
    if not rises:
        raise FlowError(f"{where}: act has no rise on a rising clock edge")
    return min(rises)


def latest(arrivals, ports, where):
    """Latest rise or fall at any of the ports, launched by the rising edge of clk."""
    times = []
    for port in ports:
        if port not in arrivals:
            raise FlowError(f"{where}: no arrival of {port}")
        launched = arrivals[port].get(("clk", "^"))
        if launched is None or launched[1] is None or launched[3] is None:
            raise FlowError(f"{where}: {port} has no rise and fall from the rising edge of clk")
        times += [launched[1], launched[3]]
    return max(times)


def figures(work):
    """Every figure of a finished flow in the folder work."""
    work = Path(work)
    values = {"route_violations": route_violations(work / ROUTE_LOG)}
    for corner in CORNERS:
        where = work / f"timing_{corner}.rpt"
        slacks, arrivals = corner_report(where, corner)
        values[f"setup_slack_{corner}_ns"] = slacks["max"]
        values[f"hold_slack_{corner}_ns"] = slacks["min"]
        act = act_rise(arrivals, where)
        values[f"act_arrival_{corner}_ns"] = act
        for group, ports in GROUPS.items():
            values[f"skew_{group}_{corner}_ns"] = latest(arrivals, ports, where) - act
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) / "orfs" if folder else ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)

    with open(work / "flow.log", "w") as log:
        done = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {used.ru_utime + used.ru_stime:.0f} CPU seconds, log in {work / 'flow.log'}")
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode}; see {work / 'flow.log'}")

    for name, value in figures(work).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
