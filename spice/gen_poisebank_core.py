#!/usr/bin/env python3
"""Types out spice/poisebank_core.spice, the level above the blocks, with every column and row repeated,
and benches/power_core.sp, the same core with a supply meter on each block group for the power bench."""

import re
from pathlib import Path

COLUMNS = ROWS = range(16)

# control wires across 16 columns of 3.6 um, in fF
WIRES = {"pre_n": 14, "wen": 14, "sae": 14, "iso": 14, "wlen": 6, "close_n": 6}


def names(prefix, indices):
    return " ".join(f"{prefix}{i}" for i in indices)


def lines():
    out = [
        "* poisebank_core: written by spice/gen_poisebank_core.py, do not edit by hand",
        f".subckt poisebank_core act wr {names('ra', range(4))} {names('wd', COLUMNS)} {names('q', COLUMNS)} vdda vss",
        "",
        "* control",
        "xctrl act wr done pre_n wlen wen vdda vss access_ctrl",
        "xtimer act wlen wr pre_n rbl dsel_n done close_n sae iso vdda vss sae_timer",
        "xdwl dsel_n dwl dwlb vdda vss wl_driver",
        "xreplica rbl dwl dwlb pre_n vdda vdda vss replica_column",
        "",
        "* rows",
        f"xdecoder {names('ra', range(4))} wlen close_n {names('sel_n', ROWS)} vdda vss row_decoder",
    ]
    out += [f"xwl{r} sel_n{r} wl{r} wlb{r} vdda vss wl_driver" for r in ROWS]

    out += ["", "* array",
            f"xarray {names('bl', COLUMNS)} {names('blb', COLUMNS)} {names('wl', ROWS)} {names('wlb', ROWS)} dwl dwlb vdda vss tg8t_array"]

    out += ["", "* columns"]
    for c in COLUMNS:
        out += [
            f"xpre{c} bl{c} blb{c} pre_n vdda precharge",
            f"xwrite{c} bl{c} blb{c} wd{c} wen vdda vss write_driver",
            f"xsense{c} bl{c} blb{c} sae iso so{c} sob{c} vdda vss sense_amp",
            f"xlatch{c} so{c} sob{c} q{c} vdda vss dout_latch",
        ]

    out += ["", "* control wires"]
    out += [f"XCwire_{net} {net} vss cparasitic c={ff}f" for net, ff in WIRES.items()]
    out.append(".ends poisebank_core")
    return out


# Power bench

# instances of each block group, by name
GROUPS = {
    "precharge": r"xpre\d+",
    "write_driver": r"xwrite\d+",
    "sense_amp": r"xsense\d+",
    "dout_latch": r"xlatch\d+",
    "wl_driver": r"xwl\d+",
    "dummy_wl_driver": "xdwl",
    "row_decoder": "xdecoder",
    "access_ctrl": "xctrl",
    "sae_timer": "xtimer",
    "replica_column": "xreplica",
    "array": "xarray",
}
SUPPLY = "vdda"
# Each branch is metered by a resistor because zero-volt sources there made the operating point singular.
METER_OHMS = "50m"
METERED = Path(__file__).resolve().parents[1] / "benches" / "power_core.sp"


class GroupError(Exception):
    """An instance of the core that no meter, or more than one, would cover."""


def meter(group):
    return f"Rmeter_{group}"


def group_of(instance):
    found = [group for group, pattern in GROUPS.items() if re.fullmatch(pattern, instance, re.IGNORECASE)]
    if len(found) != 1:
        raise GroupError(f"{instance} falls in {' and '.join(found) or 'no block group'}")
    return found[0]


def metered_lines(core=None):
    """The core with each block group's supply pins on a node of its own, fed from vdda through a meter.

    Every instance but the wire loads must fall in exactly one group, and every group must take the
    supply somewhere, so that a new block cannot draw from vdda past the meters.
    """
    core = lines() if core is None else core
    out, fed, group = [], set(), None
    for number, line in enumerate(core):
        words = line.split()
        first = words[0].lower() if words else ""
        if number == 0 and first.startswith("*"):
            out.append("* poisebank_core with a supply meter on each block group, for the power bench: "
                       "written by spice/gen_poisebank_core.py, do not edit by hand")
            continue
        if first == ".subckt":
            out += [line, "", "* supply meters"]
            out += [f"{meter(name)} {SUPPLY} {SUPPLY}_{name} {METER_OHMS}" for name in GROUPS]
            continue

        if first.startswith("x") and "cparasitic" not in words:
            group = group_of(words[0])
        elif not first.startswith("+"):
            group = None
        if first.startswith("*"):
            out.append(line)
            continue
        if SUPPLY in words[1:]:
            if group is None:
                raise GroupError(f"'{line}' takes {SUPPLY} outside every meter")
            line = re.sub(rf"(?<!\S){SUPPLY}(?!\S)", f"{SUPPLY}_{group}", line)
            fed.add(group)
        out.append(line)

    unfed = [name for name in GROUPS if name not in fed]
    if unfed:
        raise GroupError(f"no instance takes {SUPPLY} in {', '.join(unfed)}")
    return out


if __name__ == "__main__":
    Path(__file__).with_name("poisebank_core.spice").write_text("\n".join(lines()) + "\n")
    METERED.write_text("\n".join(metered_lines()) + "\n")
