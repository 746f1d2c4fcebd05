#!/usr/bin/env python3
"""Writes doc/datasheet.md from doc/datasheet.in.md and the values of a whole sign-off run."""

import csv
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# what each bench simulates
VIEWS = {
    "critical_path": "extracted", "checkerboard": "extracted", "power": "extracted",
    "reset_access": "extracted", "leakage": "extracted",
    "model": "model", "logic": "model", "logic_reset": "model",
    "flow": "routed sequencer",
}


def rows(config):
    found = []
    for path in (config.parent / "poisebank.limits.toml", config):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found.append(row)
    return found


def limit(row):
    if "min" in row and "max" in row:
        return f"from {row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    raise ValueError(f"row {row['name']} has no bound")


def revision():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    if found.returncode != 0:
        raise SystemExit("gen_datasheet: not in a git checkout, so the run has no revision to name")
    return found.stdout.strip()


def table(config, values_path, run):
    values = {}
    with open(values_path, newline="") as handle:
        for line in csv.DictReader(handle):
            values.setdefault(line["row"], []).append(line)
    out = ["| row | limit | unit | corner | figure | view |", "|---|---|---|---|---|---|"]
    for row in rows(config):
        bench = row["figure"].split(".")[0]
        view = VIEWS.get(bench, "schematic")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        measured = values.get(row["name"])
        if not measured:
            out.append(f"| {name} | {limit(row)} | {row.get('unit', '')} | | not measured in {run} | {view} |")
            continue
        for line in measured:
            out.append(f"| {name} | {limit(row)} | {row.get('unit', '')} | {line['where']} | {line['value']} | {view} |")
    return out


def access_plot(values_path, run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(values_path, newline="") as handle:
        points = [line for line in csv.DictReader(handle) if line["row"] == "read_access"]
    if not points:
        raise SystemExit("gen_datasheet: the run has no read_access values")
    corners = sorted({line["where"].split()[0] for line in points}, key=lambda name: name != "tt")
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    for temp, marker in (("temp=-40", "v"), ("temp=85", "^")):
        xs, ys = [], []
        for index, corner in enumerate(corners):
            for line in points:
                if line["where"] == f"{corner} {temp}":
                    xs.append(index)
                    ys.append(float(line["value"]))
        axes.plot(xs, ys, marker, label=temp.replace("temp=", "") + " C")
    axes.axhline(5.0, color="grey", linestyle="--", label="limit")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylabel("clock to Q (ns)")
    axes.set_ylim(0, 5.5)
    axes.set_title(f"read access, extracted array, {run}", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main(values_path, run):
    config = ROOT / "signoff" / "poisebank.toml"
    head = (ROOT / "doc" / "datasheet.in.md").read_text().rstrip()
    lines = ["<!-- written by doc/gen_datasheet.py from doc/datasheet.in.md and a run's values.csv -->", head, "", "## Figures", "",
             f"Every row of the specification and of the project's own, at each corner that the row names, from",
             f"{run}. The view is what the bench simulates: the schematic, the schematic with the drawn array's",
             "extraction, the real-number model, or the routed sequencer.", ""]
    lines += table(config, values_path, run)
    access_plot(values_path, run, ROOT / "doc" / "access_corners.png")
    lines += ["", "![Read access at each corner](access_corners.png)"]
    lines += [""]
    (ROOT / "doc" / "datasheet.md").write_text("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: gen_datasheet.py VALUES_CSV RUN")
    main(*sys.argv[1:])
