#!/usr/bin/env python3
"""Writes doc/datasheet.md from doc/datasheet.in.md and the values of a whole sign-off run."""

import csv
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# what each bench simulates
VIEWS = {
    "critical_path": "extracted", "checkerboard": "extracted", "power": "extracted",
    "reset_access": "extracted", "leakage": "extracted", "wl_skew": "extracted",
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


# one sample's run folder, as signoff names it from the corner, the conditions and the seed
FOLDER = re.compile(r"[^\w.+-]")
SAMPLED = re.compile(r"^(?P<point>.+), (?P<statistic>\w+) of (?P<count>\d+) samples$")
LOGS = ("post.log", "command.log", "run.log")


def number(value):
    return f"{float(value):.4g}"


def sample_figures(spec, bench, figure, point, count):
    """The figure that each of the count samples at point printed, from the sample folders of a run."""
    prefix = FOLDER.sub("_", f"{point} sample ")
    folders = sorted((spec / bench).glob(f"{prefix}*"))
    if len(folders) != count:
        raise SystemExit(f"gen_datasheet: {len(folders)} sample folders of {bench} at {point}, where {count} ran")
    pattern = re.compile(rf"(?m)^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$")
    found = []
    for folder in folders:
        printed = [match for name in LOGS if (folder / name).is_file()
                   for match in pattern.findall((folder / name).read_text(errors="replace"))]
        if len(printed) != 1:
            raise SystemExit(f"gen_datasheet: {folder} printed {figure} {len(printed)} times, where once was expected")
        found.append(float(printed[0]))
    return found


def judged(row, statistic, values):
    """(judged figure, mean, sigma) of a sampled row from signoff's values at one point.

    For 3sigma, signoff writes mean - 3 sigma and mean + 3 sigma, and a lower bound judges the first and
    an upper bound the second. For sigma, it writes the sigma alone.
    """
    if statistic == "3sigma":
        if len(values) != 2:
            raise SystemExit(f"gen_datasheet: {row['name']} has {len(values)} values at one point, where 3sigma writes 2")
        low, high = sorted(values)
        mean, sigma = (low + high) / 2, (high - low) / 6
        if "min" in row and "max" in row:
            return f"{number(low)} and {number(high)}", mean, sigma
        return number(low if "min" in row else high), mean, sigma
    if statistic in ("sigma", "mean"):
        if len(values) != 1:
            raise SystemExit(f"gen_datasheet: {row['name']} has {len(values)} values at one point, where {statistic} writes 1")
        return number(values[0]), None, None
    raise SystemExit(f"gen_datasheet: {row['name']} has the statistic {statistic}, which the datasheet does not print")


def described(row, statistic):
    """What the judged figure of a sampled row is, in words."""
    if statistic != "3sigma":
        return statistic
    if "min" in row and "max" not in row:
        return "mean - 3 sigma"
    if "max" in row and "min" not in row:
        return "mean + 3 sigma"
    return "mean -/+ 3 sigma"


def table(spec_rows, values_path, run):
    spec = Path(values_path).parent
    values = {}
    with open(values_path, newline="") as handle:
        for line in csv.DictReader(handle):
            values.setdefault(line["row"], {}).setdefault(line["where"], []).append(float(line["value"]))
    out = ["| row | limit | unit | corner | figure | statistic | mean | sigma | samples, least to greatest | view |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for row in spec_rows:
        bench, figure = row["figure"].split(".", 1)
        view = VIEWS.get(bench, "schematic")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        head = f"| {name} | {limit(row)} | {row.get('unit', '')} |"
        measured = values.get(row["name"])
        if not measured:
            out.append(f"{head} | not measured in {run} | | | | | {view} |")
            continue
        for where, found in measured.items():
            sampled = SAMPLED.match(where)
            if not sampled:
                for value in found:
                    out.append(f"{head} {where} | {number(value)} | one run | | | | {view} |")
                continue
            point, statistic, count = sampled["point"], sampled["statistic"], int(sampled["count"])
            figure_text, mean, sigma = judged(row, statistic, found)
            samples = sample_figures(spec, bench, figure, point, count)
            if mean is None:
                mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
            out.append(f"{head} {point} | {figure_text} | {described(row, statistic)} of {count} | {number(mean)} | {number(sigma)} | "
                       f"{number(min(samples))} to {number(max(samples))} | {view} |")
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
             "extraction, the real-number model, or the routed sequencer.", "",
             "A sampled row gives the figure that sign-off judges, mean minus 3 sigma for a lower bound and mean",
             "plus 3 sigma for an upper one, or the sigma itself where the bound is on the sigma. Beside it stand",
             "the mean and sigma of the samples and the least and greatest sample, as each sample's bench printed",
             "it.", ""]
    lines += table(rows(config), values_path, run)
    access_plot(values_path, run, ROOT / "doc" / "access_corners.png")
    lines += ["", "![Read access at each corner](access_corners.png)"]
    lines += [""]
    (ROOT / "doc" / "datasheet.md").write_text("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: gen_datasheet.py VALUES_CSV RUN")
    main(*sys.argv[1:])
