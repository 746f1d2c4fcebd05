"""The test inputs in tests/cases, typed out by tests/cases/make_cases.py."""

import csv
import json
import shutil
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"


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
    shutil.copyfile(CASES / name, Path(folder) / as_name)
