"""Reading ngspice raw files into numpy arrays."""

from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(Exception):
    """A raw file that is missing, cut short or not a raw file at all."""


def read(path, wanted=()):
    """Traces of the first plot in path, by lower-case name, as float arrays.

    Every name in wanted must be present and every value of every trace finite, or RawError is
    raised. Values are returned as written, so a negative voltage or current stays negative.
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    try:
        # read every trace in one pass; one at a time, a large file takes tens of seconds
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
        traces = {name.lower(): np.real(np.asarray(raw.get_trace(name).get_wave(), dtype=complex))
                  for name in raw.get_trace_names()}
    except Exception as error:  # spicelib raises bare exceptions of several kinds on a damaged file
        raise RawError(f"{path}: not a readable raw file ({error})") from None

    lengths = {len(trace) for trace in traces.values()}
    if not traces or lengths == {0} or len(lengths) != 1:
        raise RawError(f"{path}: holds no points or traces of unequal length")

    missing = [name for name in wanted if name.lower() not in traces]
    if missing:
        raise RawError(f"{path}: has no trace {', '.join(missing)}")

    bad = [name for name, trace in traces.items() if not np.all(np.isfinite(trace))]
    if bad:
        raise RawError(f"{path}: trace {bad[0]} holds values that are not finite")
    return traces
