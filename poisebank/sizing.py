"""Sizing candidates of the TG8T cell, each run through the read SNM and write-margin benches."""

import re
from pathlib import Path

from poisebank import command
from poisebank.deck import number
from poisebank.post.common import main
from poisebank.post import snm as snm_post
from poisebank.post import write_margin as wm_post

ROOT = Path(__file__).resolve().parent.parent

# W/L in um of pull-down, pull-up, access nMOS and access pMOS
CANDIDATES = {
    "start": {"pull_down": (0.5, 0.13), "pull_up": (0.15, 0.3), "access_n": (0.15, 0.2), "access_p": (0.15, 0.2)},
    "pd30": {"pull_down": (0.3, 0.13), "pull_up": (0.15, 0.5), "access_n": (0.15, 0.13), "access_p": (0.15, 0.4)},
    "pd25": {"pull_down": (0.25, 0.13), "pull_up": (0.15, 0.5), "access_n": (0.15, 0.13), "access_p": (0.15, 0.5)},
    "pd30pu30": {"pull_down": (0.3, 0.13), "pull_up": (0.15, 0.3), "access_n": (0.15, 0.13), "access_p": (0.15, 0.3)},
}

# device type and gate port of each role in tg8t_half
ROLES = {("nmos", "in"): "pull_down", ("pmos", "in"): "pull_up", ("nmos", "wl"): "access_n", ("pmos", "wlb"): "access_p"}

BENCHES = {"read_snm": "read_snm.sp", "write_margin": "write_margin.sp"}


class SizingError(Exception):
    """A netlist or bench that the candidates cannot be put into."""


def resized(netlist, sizes):
    """The netlist with tg8t_half's devices at the given sizes.

    Junction areas scale with the width and perimeters move with it, so the junctions stay
    drawn as in the cell's own file.
    """
    lines = command.subcircuit(netlist, "tg8t_half")
    ports = lines[0].split()[2:]
    done = set()
    out = []
    for line in lines:
        line = line.split(";")[0].rstrip()
        words = line.split()
        if words[0][0] in ".*" or len(words) < 6 or words[2] not in ports:
            out.append(line)
            continue
        kind = "nmos" if "nmos" in words[5].lower() else "pmos" if "pmos" in words[5].lower() else ""
        role = ROLES.get((kind, words[2]))
        if role is None or role in done:
            raise SizingError(f"tg8t_half: '{line}' is no device that a candidate sizes")
        done.add(role)
        values = dict(re.findall(r"(\w+)=(\S+)", line))
        old_width = number(values["w"])
        width, length = (1e-6 * size for size in sizes[role])
        values["w"], values["l"] = f"{width:.6g}", f"{length:.6g}"
        for key in ("ad", "as"):
            if key in values:
                values[key] = f"{number(values[key]) * width / old_width:.6g}"
        for key in ("pd", "ps"):
            if key in values:
                values[key] = f"{number(values[key]) + width - old_width:.6g}"
        out.append(" ".join([*(word for word in words if "=" not in word), *(f"{key}={value}" for key, value in values.items())]))
    if done != set(ROLES.values()):
        raise SizingError(f"tg8t_half lacks {', '.join(sorted(set(ROLES.values()) - done))}")
    text = re.sub(r"\n\+", " ", netlist)
    whole = re.search(r"(?ims)^\.subckt\s+tg8t_half\s.*?^\.ends\b[^\n]*", text)
    return text[:whole.start()] + "\n".join(out) + text[whole.end():]


def bench_body(name):
    """A project bench without its title and its include of the cell file."""
    lines = (ROOT / "benches" / name).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not re.match(r"\s*\.include\s+\S*tg8t_cell\.spice", line, re.I))


def figures():
    vdd = command.supply()
    netlist = command.netlist_text()
    found = {}
    for candidate, sizes in CANDIDATES.items():
        place = command.folder() / candidate
        place.mkdir(exist_ok=True)
        (place / "cells.spice").write_text(resized(netlist, sizes))
        for bench, deck in BENCHES.items():
            text = "\n".join([f"* {bench} of candidate {candidate}", f'.include "{command.header()}"',
                              ".include cells.spice", bench_body(deck)])
            command.run(place, bench, text + "\n")
        found[f"{candidate}_read_snm_mv"] = 1e3 * snm_post.measure(place / snm_post.RAW_NAME, vdd)[0]
        found[f"{candidate}_wm_mv"] = 1e3 * min(wm_post.measure(place / wm_post.RAW_NAME, vdd)[:2])
    return found


if __name__ == "__main__":
    main(figures)
