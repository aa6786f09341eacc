# ==============================================================================
# linearity.py -- DNL and INL from a ramp histogram
# ==============================================================================

import numpy as np

DNL_LIMIT = 0.5
INL_LIMIT = 1.0


def ramp_histogram(codes, bits=8):
    """Hits of every code in a record of a linear ramp."""
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        raise ValueError("the ramp holds no codes")
    if codes.min() < 0 or codes.max() >= 2 ** bits:
        raise ValueError(f"codes outside 0..{2 ** bits - 1}")
    return np.bincount(codes, minlength=2 ** bits)


def dnl_inl(hits):
    """DNL and INL (LSB) of codes 1..254 from the hits of a ramp that overdrives both ends.

    The end codes take the overrange and are left out. INL is the running sum
    of DNL with the line through its end points removed.
    """
    hits = np.asarray(hits, dtype=float)
    inner = hits[1:-1]
    if inner.size < 3 or inner.sum() <= 0:
        raise ValueError("the ramp does not cross the inner codes")
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the ramp does not reach both end codes")
    dnl = inner / inner.mean() - 1.0
    edges = np.concatenate([[0.0], np.cumsum(dnl)])
    line = np.linspace(edges[0], edges[-1], edges.size)
    inl = (edges - line)[1:]
    return dnl, inl


def instance_pass(dnl, inl):
    """1 when DNL is within 0.5 LSB and INL within 1 LSB everywhere, else 0."""
    return int(np.max(np.abs(dnl)) <= DNL_LIMIT and np.max(np.abs(inl)) <= INL_LIMIT)
