#!/usr/bin/env python3
"""Types out spice/poisebank_core.spice, the level above the blocks, with every column and row repeated."""

from pathlib import Path

COLUMNS = ROWS = range(16)

# control wires across 16 columns of 3.6 um, in fF
WIRES = {"pre_n": 14, "wen": 14, "sae": 14, "iso": 14, "wlen": 6}


def names(prefix, indices):
    return " ".join(f"{prefix}{i}" for i in indices)


def lines():
    out = [
        "* poisebank_core: written by spice/gen_poisebank_core.py, do not edit by hand",
        f".subckt poisebank_core act wr {names('ra', range(4))} {names('wd', COLUMNS)} {names('q', COLUMNS)} vdda vss",
        "",
        "* control",
        "xctrl act wr done pre_n wlen wen vdda vss access_ctrl",
        "xtimer act wlen wr rbl dsel_n done sae iso vdda vss sae_timer",
        "xdwl dsel_n dwl dwlb vdda vss wl_driver",
        "xreplica rbl dwl dwlb pre_n vdda vdda vss replica_column",
        "",
        "* rows",
        f"xdecoder {names('ra', range(4))} wlen {names('sel_n', ROWS)} vdda vss row_decoder",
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
            f"xlatch{c} so{c} sob{c} sae q{c} vdda vss dout_latch",
        ]

    out += ["", "* control wires"]
    out += [f"XCwire_{net} {net} vss cparasitic c={ff}f" for net, ff in WIRES.items()]
    out.append(".ends poisebank_core")
    return out


if __name__ == "__main__":
    Path(__file__).with_name("poisebank_core.spice").write_text("\n".join(lines()) + "\n")
