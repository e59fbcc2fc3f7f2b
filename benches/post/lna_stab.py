"""Post script of lna_stab: reads the two AC runs per range that the deck wrote (S11, S21 with port 1
driven; S22, S12 with port 2 driven), forms the two-port S and prints the least Edwards-Sinsky mu over
0.1..100 GHz per range (mu_min_lp, mu_min_hg), the worse (mu_min) and where it lies (mu_f_ghz)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import numpy as np  # noqa: E402

from ptrx import io, rf  # noqa: E402


def two_port(rng):
    """S of shape (n, 2, 2) and the frequencies for one range, from the deck's two wrdata files."""
    p1 = io.read_wrdata(f"stab_{rng}_p1.dat", ["frequency", "s11r", "s11i", "s21r", "s21i"])
    p2 = io.read_wrdata(f"stab_{rng}_p2.dat", ["frequency", "s22r", "s22i", "s12r", "s12i"])
    f = p1["frequency"]
    if len(p2["frequency"]) != len(f) or not np.allclose(p2["frequency"], f):
        raise io.Missing(f"the two {rng} runs have different frequencies")
    return f, rf.s_from_columns(p1["s11r"] + 1j * p1["s11i"], p1["s21r"] + 1j * p1["s21i"],
                                p2["s12r"] + 1j * p2["s12i"], p2["s22r"] + 1j * p2["s22i"])


def body():
    worst = (np.inf, 0.0)
    for rng in ("lp", "hg"):
        f, s = two_port(rng)
        band = (f >= 0.1e9 * (1 - 1e-6)) & (f <= 100e9 * (1 + 1e-6))
        mu_min, f_min = rf.mu_min(f[band], s[band])
        io.emit(f"mu_min_{rng}", mu_min)
        io.emit(f"mu_f_{rng}_ghz", f_min / 1e9)
        if mu_min < worst[0]:
            worst = (mu_min, f_min)
    io.emit("mu_min", worst[0])
    io.emit("mu_f_ghz", worst[1] / 1e9)


if __name__ == "__main__":
    io.main(body)
