"""Post script of servo_loop: reads servo_tv_PH.dat and servo_ti_PH.dat (frequency and the real and imaginary
parts of Tv and Ti, the deck's two injections) for each phase PH and core transimpedance, combines them into the
loop gain by Middlebrook's formula and prints crossover and phase margin; and the slow phase's output noise.

pm_fast_deg, fc_fast_mhz, pm_slow_deg, fc_slow_khz   core at 15 kohm (the stand-in's nominal)
pm_fast_rt10_deg ... fc_slow_rt25_khz                 core at 10 and 25 kohm
pm_fast_min_deg, pm_slow_min_deg                      the least over the three
noise_side_pa_1mhz, _10mhz, _50mhz                    one side's output current noise, slow phase, pA/rtHz
noise_diff_pa_1mhz, _10mhz, _50mhz                    half the difference of the two sides' currents, pA/rtHz
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import numpy as np  # noqa: E402

from ptrx import io  # noqa: E402
from ptrx import loop  # noqa: E402


def loop_gain(tag):
    v = io.read_wrdata(f"servo_tv_{tag}.dat", ["f", "tvr", "tvi"])
    i = io.read_wrdata(f"servo_ti_{tag}.dat", ["f", "tir", "tii"])
    if v["f"].size != i["f"].size:
        raise io.Missing("the two injections' frequency grids differ")
    return v["f"], loop.middlebrook(v["tvr"] + 1j * v["tvi"], i["tir"] + 1j * i["tii"])


def body():
    pms = {"fast": [], "slow": []}
    for suffix in ("", "_rt10", "_rt25"):
        for ph, unit, scale in (("fast", "mhz", 1e6), ("slow", "khz", 1e3)):
            f, t = loop_gain(ph + suffix)
            pm, fc = loop.phase_margin(f, t)
            pms[ph].append(pm)
            io.emit(f"pm_{ph}{suffix}_deg", pm)
            io.emit(f"fc_{ph}{suffix}_{unit}", fc / scale)
    io.emit("pm_fast_min_deg", min(pms["fast"]))
    io.emit("pm_slow_min_deg", min(pms["slow"]))
    for name, fname in (("side", "servo_noise_p.dat"), ("diff", "servo_noise_d.dat")):
        n = io.read_wrdata(fname, ["frequency", "onoise_spectrum"])
        for fq, label in ((1e6, "1mhz"), (10e6, "10mhz"), (50e6, "50mhz")):
            val = np.interp(np.log(fq), np.log(n["frequency"]), n["onoise_spectrum"])
            io.emit(f"noise_{name}_pa_{label}", val * 1e12)


if __name__ == "__main__":
    io.main(body)
