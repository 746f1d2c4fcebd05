"""Monte Carlo sizing of the TG8T cell over a few candidate sizings."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from poisebank import raw
from poisebank.post import snm as snm_post
from poisebank.post import write_margin as wm_post
from poisebank.snm import SnmError

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
PROCESSES = 2
STRIP = 0.48e-6

# Widths and lengths in um: pull-down, pull-up, access nMOS, access pMOS
CANDIDATES = {
    "start": {"pd": (0.5, 0.13), "pu": (0.15, 0.3), "an": (0.15, 0.2), "ap": (0.15, 0.2)},
    "pd30": {"pd": (0.3, 0.13), "pu": (0.15, 0.5), "an": (0.15, 0.13), "ap": (0.15, 0.4)},
    "pd25": {"pd": (0.25, 0.13), "pu": (0.15, 0.5), "an": (0.15, 0.13), "ap": (0.15, 0.5)},
    "pd30pu30": {"pd": (0.3, 0.13), "pu": (0.15, 0.3), "an": (0.15, 0.13), "ap": (0.15, 0.3)},
}

# name, process, vdd, temperature
CORNERS = {
    "tt": ("tt", 1.20, 27),
    "ss_cold": ("ss", 1.08, -40),
    "ss_hot": ("ss", 1.08, 85),
    "sf_cold": ("sf", 1.08, -40),
    "fs_hot": ("fs", 1.32, 85),
    "ff_hot": ("ff", 1.32, 85),
}
READ_CORNERS = ("ss_cold", "ss_hot")
WRITE_CORNERS = ("tt", "ss_cold", "sf_cold", "fs_hot", "ff_hot")


def device(name, kind, drain, gate, source, bulk, size):
    width, length = size
    area = width * 1e-6 * STRIP / 2
    perimeter = width * 1e-6 + STRIP
    return (f"XM{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width}u l={length}u ng=1 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def cell_text(sizes):
    """tg8t_half and tg8t_cell with the given sizes, junctions drawn as in the cell's own file."""
    return "\n".join([
        ".subckt tg8t_half in out bl wl wlb vddc vss",
        device("pd", "nmos", "out", "in", "vss", "vss", sizes["pd"]),
        device("pu", "pmos", "out", "in", "vddc", "vddc", sizes["pu"]),
        device("an", "nmos", "out", "wl", "bl", "vss", sizes["an"]),
        device("ap", "pmos", "out", "wlb", "bl", "vddc", sizes["ap"]),
        ".ends tg8t_half",
        ".subckt tg8t_cell bl blb wl wlb vddc vss",
        "xbl qb q bl wl wlb vddc vss tg8t_half",
        "xblb q qb blb wl wlb vddc vss tg8t_half",
        ".ends tg8t_cell",
    ])


def header(corner, seed):
    process, vdd, temperature = CORNERS[corner]
    section = f"mos_{process}_mismatch" if seed else f"mos_{process}"
    lines = [f".lib {MODELS}/models/cornerMOSlv.lib {section}", f".temp {temperature}", f".param vdd={vdd}"]
    if seed:
        lines.append(f".option seed={seed}")
    return "\n".join(lines)


def bench_deck(bench, sizes, corner, seed):
    """A project bench with the candidate's cell in place of the cell file."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\.include\s+\S*tg8t_cell\.spice", line, re.I)]
    return "\n".join([lines[0], header(corner, seed), cell_text(sizes)] + body) + "\n"


def cell_current_deck(sizes, corner, wordline_on):
    """Cell holding q = 0 with both bitlines at VDD, the pair on (read current) or off (leakage)."""
    wl, wlb = ("{vdd}", "0") if wordline_on else ("0", "{vdd}")
    return "\n".join([
        "* TG8T cell current",
        header(corner, 0),
        cell_text(sizes),
        "Vvddc vddc 0 {vdd}",
        f"Vwl wl 0 {wl}",
        f"Vwlb wlb 0 {wlb}",
        "Vbl bl 0 {vdd}",
        "Vblb blb 0 {vdd}",
        "xcell bl blb wl wlb vddc 0 tg8t_cell",
        ".ic v(xcell.q)=0 v(xcell.qb)={vdd}",
        ".tran 10p 2n",
        ".control",
        "set num_threads=1",
        "run",
        "let supply = -i(vvddc) - i(vbl) - i(vblb) - i(vwl) - i(vwlb)",
        "let bitline = -i(vbl)",
        "write current.raw supply bitline",
        ".endc",
        ".end",
    ]) + "\n"


def run_deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice exited with {result.returncode}")


def static_noise_margin(bench, folder, sizes, corner, seed):
    """SNM of one sample, with a monostable sample counted as 0 V so that it weighs against its candidate."""
    run_deck(folder, bench_deck(bench, sizes, corner, seed))
    try:
        return snm_post.measure(folder / snm_post.RAW_NAME, CORNERS[corner][1])[0]
    except SnmError:
        return 0.0


def write_margin(folder, sizes, corner, seed):
    run_deck(folder, bench_deck("write_margin.sp", sizes, corner, seed))
    margin_bl, margin_blb, _ = wm_post.measure(folder, CORNERS[corner][1])
    return min(margin_bl, margin_blb)


def cell_current(folder, sizes, corner, wordline_on):
    run_deck(folder, cell_current_deck(sizes, corner, wordline_on))
    traces = raw.read(folder / "current.raw")

    # ngspice writes a vector made from branch currents under either name
    def final(name):
        for key in (name, f"i({name})"):
            if key in traces:
                return traces[key][-1]
        raise raw.RawError(f"{folder / 'current.raw'}: has no trace {name}")
    return final("supply"), final("bitline")


def statistics(values):
    values = np.asarray(values)
    mean, sigma = values.mean(), values.std(ddof=1)
    return mean, sigma, mean - 3 * sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--candidates", default=",".join(CANDIDATES))
    parser.add_argument("--hold-vdd", type=float, default=0.8)
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("at least 2 samples are needed for a sigma")
    names = arguments.candidates.split(",")
    unknown = [name for name in names if name not in CANDIDATES]
    if unknown:
        parser.error(f"unknown candidates: {', '.join(unknown)}")
    seeds = range(1, arguments.samples + 1)
    CORNERS["hold"] = ("ss", arguments.hold_vdd, -40)

    jobs = []
    for name in names:
        sizes = CANDIDATES[name]
        base = arguments.folder / name
        jobs.append((name, "I_READ ss_cold (uA)", None,
                     lambda b=base, s=sizes: [1e6 * cell_current(b / "read_current", s, "ss_cold", True)[1]]))
        jobs.append((name, "leakage ff_hot (nA)", None,
                     lambda b=base, s=sizes: [1e9 * cell_current(b / "leakage", s, "ff_hot", False)[0]]))
        for corner in READ_CORNERS:
            for seed in seeds:
                jobs.append((name, f"read SNM {corner} (mV)", seed,
                             lambda b=base, s=sizes, c=corner, n=seed:
                             1e3 * static_noise_margin("read_snm.sp", b / f"read_{c}_{n}", s, c, n)))
        for seed in seeds:
            jobs.append((name, f"hold SNM ss -40 C {arguments.hold_vdd} V (mV)", seed,
                         lambda b=base, s=sizes, n=seed:
                         1e3 * static_noise_margin("hold_snm.sp", b / f"hold_{n}", s, "hold", n)))
        for corner in WRITE_CORNERS:
            for seed in seeds:
                jobs.append((name, f"write margin {corner} (mV)", seed,
                             lambda b=base, s=sizes, c=corner, n=seed:
                             1e3 * write_margin(b / f"write_{c}_{n}", s, c, n)))

    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        results = list(pool.map(lambda job: job[3](), jobs))

    table = {}
    for (name, figure, seed, _), value in zip(jobs, results):
        table.setdefault((name, figure), []).extend(value if seed is None else [value])

    print(f"{'candidate':<10} {'figure':<36} {'mean':>8} {'sigma':>8} {'mean-3s':>8} {'min':>8}")
    for (name, figure), values in table.items():
        if len(values) == 1:
            print(f"{name:<10} {figure:<36} {values[0]:8.2f}")
            continue
        mean, sigma, low = statistics(values)
        print(f"{name:<10} {figure:<36} {mean:8.1f} {sigma:8.2f} {low:8.1f} {min(values):8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
