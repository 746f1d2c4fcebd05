"""Butterfly static noise margin of a cross-coupled pair from its two open-loop transfer curves."""

import numpy as np


class SnmError(Exception):
    """Transfer curves that do not form a butterfly with two closed lobes."""


ZERO_TOLERANCE = 1e-4
GRID_POINTS = 20001


def _check_curve(name, inputs, outputs):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or len(inputs) < 3:
        raise SnmError(f"{name}: input and output must be 1-D arrays of equal length, at least 3 points")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise SnmError(f"{name}: holds values that are not finite")
    if np.any(np.diff(inputs) <= 0):
        raise SnmError(f"{name}: input is not strictly rising")
    return inputs, outputs


def lobes(in1, out1, in2, out2):
    """Sides of the largest squares in the two lobes, in volts, as (lobe1, lobe2).

    Curve 1 is drawn as v = out1(u = in1) and curve 2 mirrored, as u = out2(v = in2).
    lobe1 is the lobe at small u and large v, where the output of curve 1 is high.
    """
    in1, out1 = _check_curve("curve 1", in1, out1)
    in2, out2 = _check_curve("curve 2", in2, out2)

    # Along any 45 degree line u - v = d the two curves are met once each, since
    # u - out1(u) rises and out2(v) - v falls for an inverting stage. The largest
    # square in a lobe has its diagonal on such a line, with opposite corners on
    # the two curves, so its side is the u distance between them.
    d1 = in1 - out1
    d2 = out2 - in2
    if np.any(np.diff(d1) <= 0) or np.any(np.diff(d2) >= 0):
        raise SnmError("a transfer curve rises faster than unit slope, so it is no inverter curve")

    d2, u2 = d2[::-1], out2[::-1]
    low, high = max(d1[0], d2[0]), min(d1[-1], d2[-1])
    if high <= low:
        raise SnmError("the two curves do not overlap")
    d = np.linspace(low, high, GRID_POINTS)
    difference = np.interp(d, d1, in1) - np.interp(d, d2, u2)

    # Lobes between crossings
    # A lobe must be closed by a crossing on both sides. A run of one sign that
    # reaches the end of the overlap with the curves still apart is open (a
    # monostable pair), and is no lobe.
    sign = np.where(difference > ZERO_TOLERANCE, 1, np.where(difference < -ZERO_TOLERANCE, -1, 0))
    best = {1: None, -1: None}
    start = 0
    while start < len(sign):
        stop = start
        while stop + 1 < len(sign) and sign[stop + 1] == sign[start]:
            stop += 1
        if sign[start] != 0 and start > 0 and stop < len(sign) - 1:
            side = float(np.max(np.abs(difference[start:stop + 1])))
            if best[sign[start]] is None or side > best[sign[start]]:
                best[sign[start]] = side
        start = stop + 1

    if best[1] is None or best[-1] is None:
        raise SnmError("the butterfly has no two closed lobes (the pair is monostable or the curves are malformed)")
    return best[1], best[-1]


def snm(in1, out1, in2, out2):
    """Static noise margin in volts: the smaller of the two lobes' squares."""
    return min(lobes(in1, out1, in2, out2))


def resample(inputs, outputs, step):
    """A swept transfer curve on an even grid of the given step, by monotone cubic (PCHIP) interpolation.

    The butterfly benches sweep coarsely to save CPU. PCHIP follows the knee of a transfer curve
    without the overshoot of a plain cubic spline, so the squares come out within 0.3 mV of a
    1 mV sweep at 20 mV steps.
    """
    inputs, outputs = _check_curve("curve", inputs, outputs)
    slopes = np.diff(outputs) / np.diff(inputs)
    widths = np.diff(inputs)

    # Fritsch-Carlson derivatives: zero where the slope changes sign, else a weighted harmonic mean
    derivatives = np.zeros_like(outputs)
    left, right = slopes[:-1], slopes[1:]
    same = left * right > 0
    weight_left = 2 * widths[1:] + widths[:-1]
    weight_right = widths[1:] + 2 * widths[:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        harmonic = (weight_left + weight_right) / (weight_left / left + weight_right / right)
    derivatives[1:-1] = np.where(same, harmonic, 0.0)
    derivatives[0] = _end_derivative(widths[0], widths[1], slopes[0], slopes[1])
    derivatives[-1] = _end_derivative(widths[-1], widths[-2], slopes[-1], slopes[-2])

    count = int(round((inputs[-1] - inputs[0]) / step)) + 1
    grid = np.linspace(inputs[0], inputs[-1], count)
    segment = np.clip(np.searchsorted(inputs, grid, side="right") - 1, 0, len(inputs) - 2)
    h = widths[segment]
    t = (grid - inputs[segment]) / h
    return grid, ((2 * t ** 3 - 3 * t ** 2 + 1) * outputs[segment] + (t ** 3 - 2 * t ** 2 + t) * h * derivatives[segment]
                  + (-2 * t ** 3 + 3 * t ** 2) * outputs[segment + 1] + (t ** 3 - t ** 2) * h * derivatives[segment + 1])


def _end_derivative(width, next_width, slope, next_slope):
    derivative = ((2 * width + next_width) * slope - width * next_slope) / (width + next_width)
    if np.sign(derivative) != np.sign(slope):
        return 0.0
    if np.sign(slope) != np.sign(next_slope) and abs(derivative) > abs(3 * slope):
        return 3 * slope
    return derivative
