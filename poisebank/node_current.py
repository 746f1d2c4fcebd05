"""I_READ and I_WRITE of the TG8T cell from the node-current equations, against ngspice's whole cell.

The equations are those of Islam and Hasan, "A technique to mitigate impact of process, voltage
and temperature variations on design metrics of SRAM Cell", Section 2.2, Eqs. 1 and 2.
"""


import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from poisebank import command, raw
from poisebank.post.common import main

STEP = 2e-3


class NodeError(Exception):
    """Device curves that give the node no solution, or a cell that is not in the state assumed."""


# Device curves and the node solver

def curve(voltage, current):
    """A device's current as a smooth function of the node voltage, from its swept points."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or len(voltage) < 3:
        raise NodeError("a device curve needs equal 1-D voltage and current arrays of at least 3 points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise NodeError("a device curve holds values that are not finite")
    if np.any(np.diff(voltage) <= 0):
        raise NodeError("a device curve's voltage is not strictly rising")
    return PchipInterpolator(voltage, current, extrapolate=False)


def solve_node(inflow, outflow, low, high):
    """The node voltage in [low, high] at which inflow(v) equals outflow(v), by brentq."""
    def kcl(v):
        return float(inflow(v) - outflow(v))

    at_low, at_high = kcl(low), kcl(high)
    if not (np.isfinite(at_low) and np.isfinite(at_high)):
        raise NodeError(f"the curves do not span {low:g} to {high:g} V")
    if at_low * at_high > 0:
        raise NodeError(f"inflow and outflow do not cross between {low:g} and {high:g} V")
    return brentq(kcl, low, high, xtol=1e-9)


def read_current(mn3, mp3, mn1, mp1, vdd):
    """Eq. 1 at node L, which holds 0: (V_L, I_READ).

    In goes through the access pair MN3 and MP3 from the precharged bitline and through the
    pull-up MP1, out through the pull-down MN1. Each argument gives that device's current in
    that direction as a function of V_L.
    """
    v_low = solve_node(lambda v: mn3(v) + mp3(v) + mp1(v), mn1, 0.0, vdd)
    return v_low, float(mn3(v_low) + mp3(v_low))


def write_current(mp2, mn4, mp4, mn2, vdd):
    """Eq. 2 at node H, which holds 1, with its bitline at 0 V and node L still at 0 V: (V_H, I_WRITE).

    In goes through the pull-up MP2, out through the access pair MN4 and MP4 into the bitline
    and through the pull-down MN2. I_WRITE is what the access pair draws at that V_H.
    """
    v_high = solve_node(mp2, lambda v: mn4(v) + mp4(v) + mn2(v), 0.0, vdd)
    return v_high, float(mn4(v_high) + mp4(v_high))


# Benches

ROLES = {
    # (type, gate port): role, and its name in Eq. 1 and in Eq. 2
    ("nmos", "in"): ("pull_down", "MN1", "MN2"),
    ("pmos", "in"): ("pull_up", "MP1", "MP2"),
    ("nmos", "wl"): ("access_n", "MN3", "MN4"),
    ("pmos", "wlb"): ("access_p", "MP3", "MP4"),
}

# Where the half's ports sit at each bias. The read half holds 0 on out with the other node
# and both bitlines at VDDA; the write half holds 1 on out with its bitline at 0 V and the
# other node still at 0 V.
BIAS = {
    "read": {"in": "vddc", "bl": "vddc", "wl": "wl", "wlb": "wlb", "vddc": "vddc", "vss": "0"},
    "write": {"in": "0", "bl": "0", "wl": "wl", "wlb": "wlb", "vddc": "vddc", "vss": "0"},
}


def half_devices(netlist):
    """{role: (terminal ports, model and parameters)} of the devices of tg8t_half."""
    lines = command.subcircuit(netlist, "tg8t_half")
    ports = lines[0].split()[2:]
    devices = {}
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        terminals, rest = words[1:5], words[5:]
        if len(terminals) < 4 or not rest or any(terminal not in ports for terminal in terminals):
            raise NodeError(f"tg8t_half: '{line}' is not a device between the half's ports")
        kind = "nmos" if "nmos" in rest[0].lower() else "pmos" if "pmos" in rest[0].lower() else None
        role = ROLES.get((kind, terminals[1]))
        if role is None or terminals[0] != "out" and terminals[2] != "out":
            raise NodeError(f"tg8t_half: '{line}' has no place in the node equations")
        if role[0] in devices:
            raise NodeError(f"tg8t_half: two devices are the {role[0]}")
        devices[role[0]] = (terminals, " ".join(rest))
    missing = sorted({role[0] for role in ROLES.values()} - set(devices))
    if missing:
        raise NodeError(f"tg8t_half has no {', '.join(missing)}")
    return devices


def device_deck(devices, vdd):
    """Each device alone at both biases, its out terminal fed from the swept node through an ammeter."""
    lines = ["* tg8t_half devices at the read and write biases", f'.include "{command.header()}"',
             "Vvddc vddc 0 {vdd}", "Vwl wl 0 {vdd}", "Vwlb wlb 0 0", "Vnode node 0 0"]
    for bias, places in BIAS.items():
        for role, (terminals, rest) in devices.items():
            inner = f"{bias}_{role}"
            nodes = [inner if port == "out" else places[port] for port in terminals]
            lines += [f"V{inner} node {inner} 0", f"X{inner} {' '.join(nodes)} {rest}"]
    saved = " ".join(f"i(v{bias}_{role})" for bias in BIAS for role in devices)
    lines += [f".dc Vnode 0 {vdd:.6g} {STEP:g}", ".control", "set num_threads=1", "run",
              f"write devices.raw v(node) {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cell_deck(vdd):
    """The whole cell at the two biases, with the nodes that the equations fix held by sources."""
    lines = [
        "* tg8t_cell at the read and write biases of the node equations",
        f'.include "{command.header()}"',
        f'.include "{command.setting("NETLIST")}"',
        "Vvddc vddc 0 {vdd}",
        "Vwl wl 0 {vdd}",
        "Vwlb wlb 0 0",
        "",
        "* read: q holds 0, both bitlines at VDDA",
        "Vread_bl read_bl 0 {vdd}",
        "Vread_blb read_blb 0 {vdd}",
        "xread read_bl read_blb wl wlb vddc 0 tg8t_cell",
        ".nodeset v(xread.q)=0 v(xread.qb)={vdd}",
        "",
        "* write: q holds 1, bl at 0 V, qb held at 0 V as in the equations",
        "Vwrite_bl write_bl 0 0",
        "Vwrite_blb write_blb 0 {vdd}",
        "xwrite write_bl write_blb wl wlb vddc 0 tg8t_cell",
        "Vwrite_low xwrite.qb 0 0",
        ".nodeset v(xwrite.q)={vdd}",
        "",
        ".op",
        ".control",
        "set num_threads=1",
        "run",
        "write cell.raw v(xread.q) v(xread.qb) i(vread_bl) v(xwrite.q) i(vwrite_bl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def equations(traces, vdd):
    """(V_L, I_READ, V_H, I_WRITE) from the device sweeps, each current in its equation's direction."""
    node = traces["v(node)"]

    def device(bias, role, direction):
        return curve(node, direction * traces[f"i(v{bias}_{role})"])

    # ammeter current flows into the device's out terminal, so into the node is negative
    v_low, i_read = read_current(mn3=device("read", "access_n", -1), mp3=device("read", "access_p", -1),
                                 mn1=device("read", "pull_down", +1), mp1=device("read", "pull_up", -1), vdd=vdd)
    v_high, i_write = write_current(mp2=device("write", "pull_up", -1), mn4=device("write", "access_n", +1),
                                    mp4=device("write", "access_p", +1), mn2=device("write", "pull_down", +1), vdd=vdd)
    return v_low, i_read, v_high, i_write


def whole_cell(traces, vdd):
    """(V_L, I_READ, V_H, I_WRITE) of ngspice's whole cell."""
    value = {name: float(trace[0]) for name, trace in traces.items()}
    if not (value["v(xread.q)"] < 0.5 * vdd < value["v(xread.qb)"]):
        raise NodeError("the whole cell did not hold q = 0 at the read bias")
    return value["v(xread.q)"], -value["i(vread_bl)"], value["v(xwrite.q)"], value["i(vwrite_bl)"]


def error_pct(model, simulated):
    return 100.0 * (model - simulated) / simulated


def figures():
    vdd = command.supply()
    place = command.folder()
    devices = half_devices(command.netlist_text())
    command.run(place, "devices", device_deck(devices, vdd))
    command.run(place, "cell", cell_deck(vdd))
    v_low, i_read, v_high, i_write = equations(raw.read(place / "devices.raw"), vdd)
    cell_v_low, cell_i_read, cell_v_high, cell_i_write = whole_cell(raw.read(place / "cell.raw"), vdd)
    return {
        "i_read_ua": 1e6 * i_read,
        "i_read_ngspice_ua": 1e6 * cell_i_read,
        "i_read_error_pct": error_pct(i_read, cell_i_read),
        "v_low_mv": 1e3 * v_low,
        "v_low_ngspice_mv": 1e3 * cell_v_low,
        "i_write_ua": 1e6 * i_write,
        "i_write_ngspice_ua": 1e6 * cell_i_write,
        "i_write_error_pct": error_pct(i_write, cell_i_write),
        "v_high_mv": 1e3 * v_high,
        "v_high_ngspice_mv": 1e3 * cell_v_high,
    }


if __name__ == "__main__":
    main(figures)
