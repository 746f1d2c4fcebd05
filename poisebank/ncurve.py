"""Static current noise margin and write trip current from a cell's N-curve."""

import numpy as np


class NcurveError(Exception):
    """A curve that is no N-curve of a bistable cell."""


def _check(voltage, current):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or len(voltage) < 5:
        raise NcurveError("voltage and current must be 1-D arrays of equal length, at least 5 points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise NcurveError("the curve holds values that are not finite")

    # a sweep from the top down is read the other way round
    if voltage[0] > voltage[-1]:
        voltage, current = voltage[::-1], current[::-1]
    if np.any(np.diff(voltage) <= 0):
        raise NcurveError("the node voltage is not monotonic along the sweep")
    return voltage, current


def crossings(voltage, current):
    """Node voltages where the current changes sign, found by linear interpolation."""
    voltage, current = _check(voltage, current)
    found = []
    nonzero = np.nonzero(current)[0]
    for before, after in zip(nonzero[:-1], nonzero[1:]):
        if np.sign(current[before]) == np.sign(current[after]):
            continue

        # points exactly at zero between the two signs: the middle of them
        if after > before + 1:
            found.append(float(np.mean(voltage[before + 1:after])))
            continue
        share = current[before] / (current[before] - current[after])
        found.append(float(voltage[before] + share * (voltage[after] - voltage[before])))
    return found


def margins(voltage, current):
    """(SINM, WTI) in the unit of current.

    Current is positive into the storage node. SINM is the largest current between the first
    two crossings (the stable 0 and the metastable point), and WTI the most negative between
    the last two (the metastable point and the stable 1), so a bistable cell has SINM > 0
    and WTI < 0.
    """
    voltage, current = _check(voltage, current)
    points = crossings(voltage, current)
    if len(points) != 3:
        raise NcurveError(f"the curve crosses zero {len(points)} times, not 3, so the cell is not bistable "
                          "or the sweep misses a state")

    first = (voltage > points[0]) & (voltage < points[1])
    last = (voltage > points[1]) & (voltage < points[2])
    if not first.any() or not last.any():
        raise NcurveError("no sweep point lies between two of the crossings")
    sinm = float(np.max(current[first]))
    wti = float(np.min(current[last]))
    if sinm <= 0 or wti >= 0:
        raise NcurveError(f"the lobes have the wrong sign (SINM {sinm:.3g}, WTI {wti:.3g})")
    return sinm, wti
