"""What a command bench needs from sign-off: its header, the cells, its run folder, and ngspice."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]


class CommandError(Exception):
    """A run that sign-off did not set up, or an ngspice run that failed."""


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise CommandError(f"SIGNOFF_{name} is not set, so this is not a sign-off run")
    return value


def supply():
    try:
        return float(setting("VDD"))
    except ValueError:
        raise CommandError("SIGNOFF_VDD is not a number") from None


def folder():
    return Path(setting("DIR"))


def header():
    return Path(setting("HEADER"))


def netlist_text():
    return Path(setting("NETLIST")).read_text()


def subcircuit(text, name):
    """The lines of one .subckt in a netlist, from .subckt to .ends, continuations joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise CommandError(f"the netlist holds no subcircuit {name}")
    return match[0].splitlines()


def capacitors(text, name):
    """(first node, second node, farads) of every capacitor of one subcircuit in a netlist."""
    for line in subcircuit(text, name)[1:-1]:
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        try:
            yield words[1], words[2], float(words[3])
        except ValueError:
            raise CommandError(f"{name}: '{line.strip()}' has no value in farads") from None


# ngspice prints these but still exits 0
FAILURES = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                      r"no such vector|doanalyses: .*|gmin stepping failed|source stepping failed")


def run(place, name, text, minutes=10):
    """Write name.sp in place, run it in ngspice, and return the log. A failed run raises CommandError."""
    place = Path(place)
    deck = place / f"{name}.sp"
    deck.write_text(text)
    log = place / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise CommandError(f"{deck}: ngspice ran past {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    failure = FAILURES.search(output)
    if done.returncode != 0 or failure:
        cause = failure[0].strip() if failure else f"exit code {done.returncode}"
        raise CommandError(f"{deck}: ngspice failed ({cause}); see {log}")
    return output


def stimulus_generator():
    """benches/gen_stimulus.py as a module, for benches that write their stimulus in the run."""
    specification = importlib.util.spec_from_file_location("gen_stimulus", ROOT / "benches" / "gen_stimulus.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def report(bench, work, failures):
    """Print the figures that work() returns as name = value, or the failure; the exit code."""
    try:
        figures = work()
    except failures as failure:
        print(f"{bench}: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
