"""Post script of wake_if and wake_if_inj: reads wake_PH.dat (time, if1 - ifr in mV as err, and fast over
VDD as fst) for each PH the deck wrote (nom; p30, m30) and prints, with the suffix _PH except for nom:

if1_ifr_mv_at_200ns, if1_ifr_mv_at_300ns, if1_ifr_mv_at_400ns
    if1 - ifr in mV, the mean over 10 ns centred on 0.2, 0.3, 0.4 us
settle_if_us   the last time abs(if1 - ifr) is above 0.5 mV (0.2 half step at if1), in us
fast_us        the first time fast falls through half of VDD, in us
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import numpy as np  # noqa: E402

from ptrx import io  # noqa: E402

BAND_MV = 0.5


def window_mean(t, y, tc, half=5e-9):
    """Time-weighted mean of y over [tc - half, tc + half] (trapezoid on the simulator's own points)."""
    tt = np.linspace(tc - half, tc + half, 201)
    return float(np.mean(np.interp(tt, t, y)))


def last_outside(t, y, band):
    """The last time abs(y) is outside band (linear interpolation of the crossing); 0 if never."""
    out = np.abs(y) > band
    if not out.any():
        return 0.0
    k = int(np.nonzero(out)[0][-1])
    if k + 1 >= t.size:
        return float(t[-1])
    a, b = abs(y[k]) - band, abs(y[k + 1]) - band
    return float(t[k] + (t[k + 1] - t[k]) * a / (a - b))


def first_fall(t, y, level=0.5):
    """The first time y falls through level after it has been above it."""
    hi = np.nonzero(y > level)[0]
    if hi.size == 0:
        raise io.Missing("fast never rose")
    k0 = hi[0]
    lo = np.nonzero(y[k0:] < level)[0]
    if lo.size == 0:
        raise io.Missing("fast never fell")
    k = k0 + lo[0]
    return float(t[k - 1] + (t[k] - t[k - 1]) * (y[k - 1] - level) / (y[k - 1] - y[k]))


def body():
    found = 0
    for ph in ("nom", "p30", "m30"):
        if not os.path.exists(os.path.join(io.run_dir(), f"wake_{ph}.dat")):
            continue
        found += 1
        d = io.read_wrdata(f"wake_{ph}.dat", ["time", "err", "fst"])
        t, e = d["time"], d["err"]
        sfx = "" if ph == "nom" else f"_{ph}"
        for tn in (200, 300, 400):
            io.emit(f"if1_ifr_mv_at_{tn}ns{sfx}", window_mean(t, e, tn * 1e-9))
        io.emit(f"settle_if_us{sfx}", last_outside(t, e, BAND_MV) * 1e6)
        io.emit(f"fast_us{sfx}", first_fall(t, d["fst"]) * 1e6)
    if not found:
        raise io.Missing("no wake_*.dat was written")


if __name__ == "__main__":
    io.main(body)
