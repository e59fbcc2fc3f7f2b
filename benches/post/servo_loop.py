"""Post script of servo_loop: reads servo_tv_PH.dat and servo_ti_PH.dat (frequency and the real and imaginary
parts of Tv and Ti, the deck's two injections) for each phase PH, combines them into the loop gain by
Middlebrook's formula and prints crossover and phase margin; and, from the slow phase's .noise summaries in
three bands (0.9 to 1.1 times 1, 10 and 50 MHz), the noise at srvp and srvn.

pm_fast_deg, fc_fast_mhz, pm_slow_deg, fc_slow_khz   fast high, then low, on the core
noise_diff_pa_1mhz, _10mhz, _50mhz    half the difference of the two sides' currents due to the servo's own
                                      devices, loop closed, pA/rtHz
noise_cm_pa_1mhz, _10mhz, _50mhz      the same for the mean of the two sides
noise_diff_all_pa_1mhz, ...           half the difference with every device, the core's noise returned by
                                      the loop included
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from ptrx import io  # noqa: E402
from ptrx import loop  # noqa: E402
from ptrx import noise  # noqa: E402


def loop_gain(tag):
    v = io.read_wrdata(f"servo_tv_{tag}.dat", ["f", "tvr", "tvi"])
    i = io.read_wrdata(f"servo_ti_{tag}.dat", ["f", "tir", "tii"])
    if v["f"].size != i["f"].size:
        raise io.Missing("the two injections' frequency grids differ")
    return v["f"], loop.middlebrook(v["tvr"] + 1j * v["tvi"], i["tir"] + 1j * i["tii"])


def summary(name):
    path = os.path.join(io.run_dir(), name)
    if not os.path.exists(path):
        raise io.Missing(f"{name} was not written")
    with open(path) as fh:
        s = noise.parse_summary(fh)
    if "onoise_total" not in s:
        raise io.Missing(f"{name} has no onoise_total")
    return s


def body():
    for ph, unit, scale in (("fast", "mhz", 1e6), ("slow", "khz", 1e3)):
        f, t = loop_gain(ph)
        pm, fc = loop.phase_margin(f, t)
        io.emit(f"pm_{ph}_deg", pm)
        io.emit(f"fc_{ph}_{unit}", fc / scale)
    for fb, label in ((1e6, "1mhz"), (10e6, "10mhz"), (50e6, "50mhz")):
        tag = label.replace("mhz", "meg")
        bw = 0.2 * fb
        d = summary(f"servo_noise_d_{tag}.txt")
        c = summary(f"servo_noise_c_{tag}.txt")
        io.emit(f"noise_diff_pa_{label}", noise.share_density(d, ".xsrv.", bw) * 1e12)
        io.emit(f"noise_cm_pa_{label}", noise.share_density(c, ".xsrv.", bw) * 1e12)
        io.emit(f"noise_diff_all_pa_{label}", noise.total_density(d, bw) * 1e12)


if __name__ == "__main__":
    io.main(body)
