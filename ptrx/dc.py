"""DC figures: the offset bench's trip point."""
import numpy as np

from .bits import crossings


def trip(x, y, level):
    """The first x at which y crosses level (linear interpolation); nan if it never does."""
    c = crossings(x, y, level)
    return float(c[0]) if c.size else float("nan")


def offset_at_trip(x, if1, rxd, level, if1_op):
    """Decision offset referred to if1: if1 at the sweep point where RXD crosses level, less if1 at the
    closed-loop operating point. nan if RXD never trips within the sweep."""
    xt = trip(x, rxd, level)
    if not np.isfinite(xt):
        return float("nan")
    return float(np.interp(xt, np.asarray(x, float), np.asarray(if1, float)) - if1_op)
