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
