"""Plots for the datasheet and `make wake`, from the files a bench wrote.

    python3 -m ptrx.plots wake RUN_OUT PNG          # RUN_OUT: the --out folder of a decode_lp run
    python3 -m ptrx.plots servo_wake RUN_OUT PNG    # RUN_OUT: the --out folder of a wake_offset run
    python3 -m ptrx.plots servo_loop RUN_OUT PNG    # RUN_OUT: the --out folder of a servo_loop run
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


def _find(out, name):
    hits = sorted(glob.glob(os.path.join(out, "**", name), recursive=True))
    if not hits:
        raise SystemExit(f"plots: no {name} under {out}")
    return hits[0]


def _columns(path, names):
    with open(path) as fh:
        head = fh.readline().split()
        data = np.loadtxt(fh, ndmin=2)
    return [data[:, head.index(n)] for n in names]


def servo_wake(out, png):
    """if1p - if1n from enable with +3 and -3 sigma of open-loop balance, in half steps, and fast."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=100,
                                   gridspec_kw={"height_ratios": [3, 1]})
    for tag, label in (("wake_p.dat", "+3 sigma"), ("wake_m.dat", "-3 sigma")):
        path = _find(out, tag)
        t, ed, fast = _columns(path, ["time", "ed", "v(fast)"])
        ax1.plot(t * 1e6, ed / 3.875, lw=0.8, label=label)
    ax2.plot(t * 1e6, fast, lw=0.8, color="k")
    ax1.set_ylim(-3, 3)
    ax1.axhspan(-0.2, 0.2, color="grey", alpha=0.2)
    ax1.axvline(0.40, color="grey", lw=0.5, ls=":")
    ax1.set_ylabel("if1p - if1n (half steps)")
    ax1.legend(fontsize=7)
    ax2.set_ylabel("fast (V)")
    ax2.set_xlabel("time from EN rising (us)")
    fig.suptitle(f"Servo wake, {os.path.relpath(os.path.dirname(path))}", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    print(f"plots: wrote {png}")


def servo_loop(out, png):
    """Loop gain magnitude and phase in both phases (Middlebrook's combination of the two injections)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from ptrx import loop

    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=100)
    for ph in ("fast", "slow"):
        f, tvr, tvi = _columns(_find(out, f"servo_tv_{ph}.dat"), ["f", "tvr", "tvi"])
        _, tir, tii = _columns(_find(out, f"servo_ti_{ph}.dat"), ["f", "tir", "tii"])
        t = loop.middlebrook(tvr + 1j * tvi, tir + 1j * tii)
        pm, fc = loop.phase_margin(f, t)
        ax1.loglog(f, np.abs(t), lw=0.8, label=f"{ph}: {fc / 1e6:.3g} MHz, {pm:.0f} deg")
        ax2.semilogx(f, np.degrees(np.unwrap(np.angle(t))), lw=0.8)
    ax1.axhline(1, color="grey", lw=0.5)
    ax1.set_ylim(1e-2, 1e4)
    ax1.set_ylabel("loop gain")
    ax1.legend(fontsize=7)
    ax2.axhline(-180, color="grey", lw=0.5)
    ax2.set_ylabel("phase (deg)")
    ax2.set_xlabel("frequency (Hz)")
    fig.suptitle(f"Servo loop gain, {os.path.relpath(out)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    print(f"plots: wrote {png}")


if __name__ == "__main__":
    cmds = {"wake": wake, "servo_wake": servo_wake, "servo_loop": servo_loop}
    if len(sys.argv) != 4 or sys.argv[1] not in cmds:
        raise SystemExit(__doc__)
    cmds[sys.argv[1]](sys.argv[2], sys.argv[3])
