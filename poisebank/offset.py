"""Input-referred offset of a latch sense amplifier from a staircase run."""

import numpy as np

from poisebank.access import MeasureError, crossings, value_at


class OffsetError(MeasureError):
    """A staircase that gives no single, well-defined decision change."""


def decisions(time, so, sob, sae, vdd, balanced=False):
    """One decision a sae pulse, +1 where so ends above sob and -1 where below.

    Each decision is read where sae falls through 90% of vdd, because the isolation gates
    open again before sae reaches 50% and the low output starts to follow its bitline.
    A pulse that leaves the outputs less than half the supply apart is an error, or with
    balanced a 0: an input so close to the offset that the latch had not resolved.
    """
    if value_at(time, sae, [time[0]])[0] > 0.5 * vdd:
        raise OffsetError("sae starts high, so its first pulse is cut")
    rises = crossings(time, sae, 0.5 * vdd, +1)
    falls = crossings(time, sae, 0.5 * vdd, -1)
    tops = crossings(time, sae, 0.9 * vdd, -1)
    if len(rises) == 0:
        raise OffsetError("sae never rises")

    result = []
    for number, rise in enumerate(rises):
        fall = falls[falls > rise]
        if len(fall) == 0:
            raise OffsetError(f"sae pulse {number} at {rise:.4g} s never falls")
        top = tops[(tops > rise) & (tops <= fall[0])]
        if len(top) == 0:
            raise OffsetError(f"sae pulse {number} at {rise:.4g} s never reaches 90% of vdd")
        read = top[-1]
        difference = value_at(time, so, [read])[0] - value_at(time, sob, [read])[0]
        if abs(difference) < 0.5 * vdd:
            if not balanced:
                raise OffsetError(f"sae pulse {number} leaves so and sob {difference * 1e3:.0f} mV apart at {read:.4g} s")
            result.append(0)
        else:
            result.append(1 if difference > 0 else -1)
    return np.array(result)


def offset(steps, decisions):
    """Differential at which the decision changes from -1 to +1, midway between the two steps around it.

    A single unresolved step (0) between the last -1 and the first +1 is the offset itself.
    """
    steps = np.asarray(steps, dtype=float)
    decisions = np.asarray(decisions)
    if steps.ndim != 1 or steps.shape != decisions.shape or len(steps) < 2:
        raise OffsetError(f"{len(np.atleast_1d(steps))} steps against {len(np.atleast_1d(decisions))} decisions")
    if not np.all(np.isfinite(steps)) or np.any(np.diff(steps) <= 0):
        raise OffsetError("the steps must be finite and rise")
    if not np.all(np.isin(decisions, (-1, 0, 1))):
        raise OffsetError("a decision is neither +1, -1 nor unresolved")

    balanced = np.nonzero(decisions == 0)[0]
    if len(balanced) > 1:
        raise OffsetError(f"{len(balanced)} steps left the latch unresolved")
    if len(balanced) == 1:
        index = balanced[0]
        if not (np.all(decisions[:index] == -1) and np.all(decisions[index + 1:] == 1)) or index in (0, len(steps) - 1):
            raise OffsetError(f"step {index} left the latch unresolved away from the change of decision")
        return float(steps[index])

    changes = np.nonzero(np.diff(decisions))[0]
    if len(changes) == 0:
        raise OffsetError(f"the decision stays {decisions[0]:+d} over the whole staircase")
    if len(changes) > 1:
        raise OffsetError(f"the decision changes {len(changes)} times")
    if decisions[0] != -1:
        raise OffsetError("the decision falls as the differential rises, so the inputs or outputs are swapped")
    index = changes[0]
    return float(0.5 * (steps[index] + steps[index + 1]))
