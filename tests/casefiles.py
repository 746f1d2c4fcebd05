"""The test inputs in tests/cases, typed out by tests/cases/make_cases.py."""

import atexit
import csv
import json
import os
import shutil
import subprocess
import sys
import tempfile
from functools import cache
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parents[1]
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402
from poisebank import command  # noqa: E402
from poisebank.command import CommandError, stimulus_generator  # noqa: E402


@cache
def built():
    """A folder with every case, the raw files among them, written once a test session."""
    folder = Path(tempfile.mkdtemp(prefix="poisebank_cases_"))
    atexit.register(shutil.rmtree, folder, True)
    make_cases.write_cases(folder)
    return folder


def case(name):
    return built() / name if name.endswith(".raw") else CASES / name


def columns(name):
    """Columns of a case CSV by header name, as float arrays; a column may end before the others."""
    lines = [line for line in (CASES / name).read_text().splitlines() if not line.startswith("#")]
    header, *rows = list(csv.reader(lines))
    return {title: np.array([float(row[index]) for row in rows if index < len(row) and row[index] != ""])
            for index, title in enumerate(header)}


def samples(name):
    return json.loads((CASES / name).read_text())


def place(name, folder, as_name):
    """Copy a case into a run folder under the name a post script looks for."""
    shutil.copyfile(case(name), Path(folder) / as_name)


def run_post(module, folder, vdd=1.2):
    """Run a post script as sign-off does, in folder, and return the finished process."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    """The name = value lines of a post script's output."""
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def measured(module, monkeypatch, folder, case_name, as_name, vdd=1.2):
    """module.measure() on a case placed in folder under as_name, run in-process."""
    if case_name:
        place(case_name, folder, as_name)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    return module.measure()


# A behavioural macro for the stretched benches

class StretchMacro:
    """The stimulus generator and ngspice of a stretched bench, faked by a behavioural macro.

    stimulus() records the accesses and the state that each stretch starts from, and run() writes the
    raw file that the macro gives from that state: the cells, Q and its latches from make_cases.macro_run,
    the ring cells held, and the sequencer flops taking the write flag, address and data of each access.
    With RST_N low at the start the release synchroniser lets the third edge through. With RST_N high
    the macro runs only when the stretch starts with the synchroniser's flops set, and it accepts no
    access while RST_N is held low.

    wrong holds (stretch, row, bit) of Q bits read inverted, unresolved maps a stretch to cells that
    start between the rails, and stops names runs that end with a time step too small.
    """

    SYNCHRONISER = ("release_first", "run")

    def __init__(self, wrong=(), unresolved=None, stops=()):
        self.generator = stimulus_generator()
        self.wrong = set(wrong)
        self.unresolved = unresolved or {}
        self.stops = set(stops)
        self.started = []
        self.runs = []

    def ring_sites(self):
        return self.generator.ring_sites()

    def flops(self):
        return self.generator.flops()

    def stimulus(self, accesses, rows, ring, latch, flop_high=frozenset(), reset=None):
        self.started.append({"accesses": list(accesses), "rows": dict(rows), "ring": ring, "latch": latch,
                             "flop_high": set(flop_high), "reset": reset})
        return self.generator.stimulus(accesses, rows, ring, latch, flop_high, reset)

    def accepted(self, start):
        if start["reset"] is None:
            return lambda entry: entry.edge >= make_cases.schedule.FIRST_ACCESS
        running = start["reset"] == [(0, 1)] and set(self.SYNCHRONISER) <= start["flop_high"]
        return lambda entry: running

    def traces(self, stretch):
        schedule, vdd = make_cases.schedule, make_cases.VDD
        start = self.started[stretch]
        accepted = self.accepted(start)
        reads = [entry for entry in start["accesses"] if accepted(entry) and not entry.write]

        def q_level(read, bit, level):
            return vdd - level if (stretch, reads[read].row, bit) in self.wrong else level

        run = make_cases.macro_run(start["accesses"], start["rows"], q_level=q_level, accepted=accepted,
                                   unresolved=self.unresolved.get(stretch, ()), q_start=start["latch"])

        # the output latches follow Q
        for bit in range(schedule.BITS):
            q = f"v(q{bit})"
            for name, invert in ((f"v(xdut.xcore.xlatch{bit}.state)", False), (f"v(xdut.xcore.xlatch{bit}.state_n)", True)):
                run.trace(name, vdd - run.start[q] if invert else run.start[q])
                for time, level, ramp in run.changes[q]:
                    run.move(name, time, vdd - level if invert else level, ramp)

        ring = start["ring"]
        for site, column in self.ring_sites():
            bit = ring[site] if isinstance(ring, dict) else ring >> column & 1
            run.trace(f"v(xdut.xcore.xarray.x{site}_q)", vdd * bit)
            run.trace(f"v(xdut.xcore.xarray.x{site}_qb)", vdd * (1 - bit))

        # the slave loop of each flop takes its input 0.3 ns after CLK rises
        levels = {net: int(net in start["flop_high"]) for _, net, _ in self.flops()}
        changes = {net: [] for net in levels}
        if start["reset"] is None:
            for edge, net in enumerate(self.SYNCHRONISER, start=1):
                changes[net].append((schedule.edge_time(edge) + 0.3e-9, 1))
        for entry in start["accesses"]:
            if not accepted(entry):
                continue
            taken = {"wr": int(entry.write), **{f"ra{i}": entry.row >> i & 1 for i in range(4)}}
            if entry.write:
                taken |= {f"wd{i}": entry.data >> i & 1 for i in range(schedule.BITS)}
            for net, bit in taken.items():
                changes[net].append((schedule.edge_time(entry.edge) + 0.3e-9, bit))
        for instance, net, _ in self.flops():
            for node, invert in (("net5", False), ("net2", True)):
                name = f"v(xdut.xseq.{instance}.{node})"
                run.trace(name, vdd * (levels[net] ^ invert))
                for time, bit in changes[net]:
                    run.move(name, time, vdd * (bit ^ invert), 0.1e-9)
        return run.traces()

    def run(self, place, name, text, minutes=10):
        stretch = len(self.started) - 1
        self.runs.append(name)
        Path(place, f"{name}.sp").write_text(text)
        if name in self.stops:
            raise CommandError(f"{name}.sp: ngspice failed (timestep too small); see {name}.log")
        # written without make_cases.tidy, which takes most of the time on 700 traces
        traces = self.traces(stretch)
        header = make_cases.raw_header(f"stretch {stretch + 1}", "Transient Analysis", traces, len(traces["time"]))
        values = np.column_stack(list(traces.values())).astype("<f8")
        Path(place, f"{name}.raw").write_bytes("\n".join(header + ["Binary:"]).encode() + b"\n" + values.tobytes())
        return ""


def stretched(monkeypatch, folder, macro, vdd=1.2):
    """A sign-off run folder for a stretched bench, with ngspice and the stimulus generator faked by macro."""
    for name in ("header", "netlist"):
        (Path(folder) / f"{name}.spice").write_text(f"* {name}\n")
    for name, value in (("DIR", folder), ("VDD", vdd), ("HEADER", Path(folder) / "header.spice"),
                        ("NETLIST", Path(folder) / "netlist.spice")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(command, "run", macro.run)
    monkeypatch.setattr(command, "stimulus_generator", lambda: macro)
    return macro
