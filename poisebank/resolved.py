"""Counting storage cells that hold a full-swing state."""

import numpy as np


def count_resolved(q, qb, vdd, share=0.9):
    """How many (q, qb) pairs differ by more than share*vdd."""
    q = np.asarray(q, dtype=float)
    qb = np.asarray(qb, dtype=float)
    if q.ndim != 1 or q.shape != qb.shape:
        raise ValueError(f"q and qb differ in shape ({q.shape} against {qb.shape})")
    if len(q) == 0:
        raise ValueError("no cells given")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(qb))):
        raise ValueError("a node voltage is not finite")
    return int(np.count_nonzero(np.abs(q - qb) > share * vdd))


def stored_bits(q, qb, vdd, share=0.9):
    """The bit each (q, qb) pair holds, or None where the nodes are not share*vdd apart."""
    q = np.asarray(q, dtype=float)
    qb = np.asarray(qb, dtype=float)
    if q.ndim != 1 or q.shape != qb.shape:
        raise ValueError(f"q and qb differ in shape ({q.shape} against {qb.shape})")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(qb))):
        raise ValueError("a node voltage is not finite")
    split = q - qb
    return [1 if step > share * vdd else 0 if step < -share * vdd else None for step in split]
