"""Plots for the datasheet and `make wake`, from the files a bench wrote.

    python3 -m ptrx.plots wake RUN_OUT PNG    # RUN_OUT: the --out folder of a decode_lp run
"""
import glob
import os
import sys

import numpy as np


def _decode_dat(out):
    hits = sorted(glob.glob(os.path.join(out, "**", "decode.dat"), recursive=True))
    if not hits:
        raise SystemExit(f"plots: no decode.dat under {out}")
    return hits[0]


def wake(out, png):
    """if1p - if1n and RXD from enable to the end of the run, packet boundaries marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = _decode_dat(out)
    with open(path) as fh:
        head = fh.readline().split()
        data = np.loadtxt(fh, ndmin=2)
    col = {n: data[:, head.index(n)] for n in ("time", "rxd", "if1p", "if1n")}
    t_us = col["time"] * 1e6
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=100)
    ax1.plot(t_us, (col["if1p"] - col["if1n"]) * 1e3, lw=0.7)
    ax1.set_ylabel("if1p - if1n (mV)")
    ax2.plot(t_us, col["rxd"], lw=0.7, color="k")
    ax2.set_ylabel("RXD (V)")
    ax2.set_xlabel("time from EN rising (us)")
    for ax in (ax1, ax2):
        for tp in (0.32, 0.40, 0.64):
            ax.axvline(tp, color="grey", lw=0.5, ls=":")
    fig.suptitle(f"Wake and decode, {os.path.relpath(path)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    print(f"plots: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "wake":
        raise SystemExit(__doc__)
    wake(sys.argv[2], sys.argv[3])
