"""Post script of servo_loop: reads servo_tv_PH.dat and servo_ti_PH.dat for PH = fast, slow (frequency and
the real and imaginary parts of Tv and of Ti, the deck's two injections), combines them into the loop gain by
Middlebrook's formula and prints, for each phase, the crossover and the phase margin:

pm_fast_deg, fc_fast_mhz   fast high
pm_slow_deg, fc_slow_khz   fast low
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from ptrx import io  # noqa: E402
from ptrx import loop  # noqa: E402


def loop_gain(phase):
    v = io.read_wrdata(f"servo_tv_{phase}.dat", ["f", "tvr", "tvi"])
    i = io.read_wrdata(f"servo_ti_{phase}.dat", ["f", "tir", "tii"])
    if v["f"].size != i["f"].size:
        raise io.Missing("the two injections' frequency grids differ")
    return v["f"], loop.middlebrook(v["tvr"] + 1j * v["tvi"], i["tir"] + 1j * i["tii"])


def body():
    f, t = loop_gain("fast")
    pm, fc = loop.phase_margin(f, t)
    io.emit("pm_fast_deg", pm)
    io.emit("fc_fast_mhz", fc / 1e6)
    f, t = loop_gain("slow")
    pm, fc = loop.phase_margin(f, t)
    io.emit("pm_slow_deg", pm)
    io.emit("fc_slow_khz", fc / 1e3)


if __name__ == "__main__":
    io.main(body)
