"""The logic benches of the model and the sequencer: the Verilator bench and the Icarus reset test.

python3 -m poisebank.logic bench|reset [PARAMETER=VALUE ...]
"""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES_FOLDER = ROOT / "tb"
DESIGN = (ROOT / "model" / "poisebank_model.sv", ROOT / "rtl" / "poisebank_seq.sv")
HAND_FOLDER = ROOT / "build" / "logic"

# the model's parameters, each overridable on the bench
PARAMETERS = ("t_seq_ns", "t_wordline_ns", "t_sae_ns", "t_sense_ns", "i_read_ua", "c_bl_ff", "sigma_offset_mv",
              "read_snm_mv", "write_margin_mv", "leakage_ua")

# The older simulators in /usr/bin lack parts of the timing support that the benches use.
OLDEST = {"verilator": (5, 46), "iverilog": (13, 0)}
VERSION = {"verilator": (["--version"], r"Verilator (\d+)\.(\d+)"),
           "iverilog": (["-V"], r"Icarus Verilog version (\d+)\.(\d+)")}

# fixed seed for the values that Verilator gives an assigned 'x
SEED = 1


class LogicError(Exception):
    """A logic bench that could not be built or run, or whose output could not be read."""


@dataclass(frozen=True)
class Bench:
    top: str
    simulator: str
    counts: tuple
    reals: tuple
    optional: tuple = ()


# The reset test times Q on its first read, so it has no delay to print when Q stays unknown.
BENCHES = {
    "bench": Bench("logic_bench", "verilator", ("checked_bits", "failures"), ("q_delay_ns",)),
    "reset": Bench("logic_reset", "icarus", ("checked_samples", "unknown_outputs"), ("q_delay_ns",), ("q_delay_ns",)),
}


# Tools

def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} is not on PATH")
    return path


def checked_tool(name):
    """The tool's path, once its version is known to be recent enough."""
    path = tool(name)
    arguments, pattern = VERSION[name]
    done = subprocess.run([path, *arguments], capture_output=True, text=True)
    match = re.search(pattern, done.stdout + done.stderr)
    if not match:
        raise LogicError(f"{path} printed no version")
    version = (int(match[1]), int(match[2]))
    if version < OLDEST[name]:
        raise LogicError(f"{path} is version {version[0]}.{version[1]}, older than "
                         f"{OLDEST[name][0]}.{OLDEST[name][1]}")
    return path


def overrides(arguments):
    """PARAMETER=VALUE arguments as a dict of floats, in PARAMETERS' order."""
    values = {}
    for argument in arguments:
        name, sign, text = argument.partition("=")
        if not sign or name not in PARAMETERS:
            raise LogicError(f"'{argument}' is not PARAMETER=VALUE for one of {', '.join(PARAMETERS)}")
        try:
            values[name] = float(text)
        except ValueError:
            raise LogicError(f"'{argument}' does not give a number") from None
    return {name: values[name] for name in PARAMETERS if name in values}


def call(command, folder, log_name):
    """Run a build or simulation step in folder, keep its output in log_name, and return that output."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / log_name).write_text(" ".join(map(str, command)) + "\n" + output)
    if done.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {done.returncode}; see {folder / log_name}")
    return output


# Build and run

def verilator_run(bench, folder, parameters):
    verilator = checked_tool("verilator")
    build = folder / "obj"
    command = [verilator, "--binary", "--timing", "--sched-zero-delay", "--x-assign", "unique",
               "--timescale", "1ns/1ps", "-j", "1", "--top-module", bench.top, f"-I{BENCHES_FOLDER}",
               "--Mdir", str(build), "-o", bench.top]
    command += [f"-G{name}={value!r}" for name, value in parameters.items()]
    command += [*map(str, DESIGN), str(BENCHES_FOLDER / f"{bench.top}.sv")]
    call(command, folder, "build.log")
    return call([str(build / bench.top), "+verilator+rand+reset+2", f"+verilator+seed+{SEED}"], folder, "sim.log")


def icarus_run(bench, folder, parameters):
    iverilog = checked_tool("iverilog")
    vvp = tool("vvp")
    image = folder / f"{bench.top}.vvp"
    command = [iverilog, "-g2012", "-I", str(BENCHES_FOLDER), "-s", bench.top, "-o", str(image)]
    command += [f"-P{bench.top}.{name}={value!r}" for name, value in parameters.items()]
    command += [*map(str, DESIGN), str(BENCHES_FOLDER / f"{bench.top}.sv")]
    call(command, folder, "build.log")
    return call([vvp, "-n", str(image)], folder, "sim.log")


# Reading the output

FIGURE = re.compile(r"^(\w+)\s*=\s*(.*)$")
COUNT = re.compile(r"^\d+$")
REAL = re.compile(r"^-?\d+(\.\d+)?([eE][-+]?\d+)?$")
NOTE = re.compile(r"^(mismatch|unknown): ")
# what Verilator and Icarus print at $finish
TOOL_LINES = re.compile(r"^- \S+: Verilog \$finish$|^- S i m u l a t i o n   R e p o r t: |^- Verilator: |"
                        r"^\S+: \$finish called at \d+ \(\d+[munpf]?s\)$")


def figures(bench, output):
    """The bench's figures from its simulator's output. Every line must be one that the bench or the
    simulator prints, each figure must appear once and be well formed, and the end line must follow."""
    values, notes, ended = {}, [], False
    for line in output.splitlines():
        line = line.rstrip()
        if not line or TOOL_LINES.match(line):
            continue
        if line.startswith("watchdog: "):
            raise LogicError(f"{bench.top} stopped at its cycle limit: {line}")
        if NOTE.match(line):
            notes.append(line)
            continue
        if line == f"end of {bench.top}":
            ended = True
            continue
        match = FIGURE.match(line)
        if not match:
            raise LogicError(f"unparsed line in the output of {bench.top}: {line!r}")
        name, text = match[1], match[2].strip()
        if ended:
            raise LogicError(f"{name} printed after the end of {bench.top}")
        if name not in bench.counts + bench.reals:
            raise LogicError(f"{bench.top} printed a figure it does not have: {line!r}")
        if name in values:
            raise LogicError(f"{name} printed twice by {bench.top}")
        if not (COUNT if name in bench.counts else REAL).match(text):
            raise LogicError(f"garbled figure from {bench.top}: {line!r}")
        values[name] = int(text) if name in bench.counts else float(text)
    if not ended:
        raise LogicError(f"{bench.top} ended early: its end line is missing")
    missing = [name for name in bench.counts + bench.reals if name not in values and name not in bench.optional]
    if missing:
        raise LogicError(f"{bench.top} did not print {', '.join(missing)}")
    if values.get("checked_samples") == 0:
        raise LogicError(f"{bench.top} checked no sample")
    return values, notes


def run(kind, folder, parameters=None):
    """Build and run one bench in folder; its figures and the notes that it printed."""
    bench = BENCHES[kind]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    simulate = verilator_run if bench.simulator == "verilator" else icarus_run
    return figures(bench, simulate(bench, folder, parameters or {}))


def main(arguments):
    if not arguments or arguments[0] not in BENCHES:
        print(f"usage: python3 -m poisebank.logic {'|'.join(BENCHES)} [PARAMETER=VALUE ...]", file=sys.stderr)
        return 2
    kind = arguments[0]
    place = os.environ.get("SIGNOFF_DIR")
    folder = Path(place) / "logic" if place else HAND_FOLDER / BENCHES[kind].top
    try:
        values, notes = run(kind, folder, overrides(arguments[1:]))
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
