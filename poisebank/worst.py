"""The worst of a set of labelled samples."""

import math
import numbers


def worst(samples, larger_is_worse=True):
    """The (value, label) pair with the largest value, or the smallest when larger_is_worse is False."""
    samples = list(samples)
    if not samples:
        raise ValueError("no samples to pick from")
    for value, label in samples:
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"sample {label!r} has no finite value ({value!r})")
    pick = max if larger_is_worse else min
    return pick(samples, key=lambda sample: sample[0])
