"""Post script of the decode benches: reads decode.dat (time, rxd, if1p, if1n, vddd_src) and prints

errors       bit errors of packet 1's payload (0.40 to 0.64 us), decided at RXD at each bit centre plus
             the measured latency, against the sent bits; all 12 when RXD never answers
latency_ns   median delay from each bit edge of packet 1 to RXD's crossing of VDDD/2
wake_us      EN (t = 0) to packet 1's first payload bit at RXD when errors is 0, else 99
ready_us     EN to the first bit from which every later judged bit is right, else 99
step_mv      the mean of if1p - if1n at marks less at spaces over packet 1's payload (central half of
             each bit, the bits shifted by the delay that maximises the step)
noise_margin_sigma  the least distance of a payload bit's mean of if1p - if1n from the mark/space
             midpoint, over the rms of if1p - if1n from .noise (if1_noise_mv, printed by the deck)
servo_err_hs if1p - if1n's DC over packet 1's preamble (1010, ending at 0.40 us), in half steps

    python3 benches/post/decode.py [--late]   # --late: RF carries packet 1 alone
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import numpy as np  # noqa: E402

from ptrx import bits as B  # noqa: E402
from ptrx import io  # noqa: E402
from ptrx.packet import BIT_S, PACKET, beacon_bits  # noqa: E402

T_EN = 0.0
T_END = 0.65e-6
PACKETS = 3                                   # at 0, 0.32 and 0.64 us


def body():
    d = io.read_wrdata("decode.dat", ["time", "rxd", "if1p", "if1n", "vddd_src"])
    t = d["time"]
    dif = d["if1p"] - d["if1n"]
    vth = float(np.median(d["vddd_src"])) / 2
    starts, sent = beacon_bits(0.0, PACKETS)
    n = len(PACKET)
    p1 = slice(n, 2 * n)                                       # packet 1
    pay = slice(n + 4, 2 * n)                                  # its payload
    pre = slice(n, n + 4)                                      # its preamble

    lat = B.latency(t, d["rxd"], starts, sent, vth, (starts[p1][0], starts[p1][-1] + BIT_S))
    lat_dec = lat if np.isfinite(lat) else 30e-9               # the plan's latency budget, for the record
    if np.isfinite(lat):
        n_err = B.errors(B.decide(t, d["rxd"], starts[pay], lat, vth), sent[pay])
    else:
        n_err = len(sent[pay])
    judged = starts + BIT_S / 2 + lat_dec < T_END
    if "--late" in sys.argv:
        judged &= np.arange(starts.size) >= n                  # no RF before packet 1
    dec_all = B.decide(t, d["rxd"], starts[judged], lat_dec, vth)

    io.emit("errors", n_err, "{:d}")
    io.emit("latency_ns", lat * 1e9 if np.isfinite(lat) else 99.0)
    io.emit("wake_us", B.wake(T_EN, starts[pay][0], lat, n_err))
    io.emit("ready_us", B.ready(T_EN, starts[judged], dec_all, sent[judged], lat))

    delays = np.arange(0, 20e-9, 0.5e-9)
    d_if = B.best_delay(t, dif, starts[pay], sent[pay], delays)
    m_pay = B.bit_means(t, dif, starts[pay], d_if)
    st = B.step(m_pay, sent[pay])
    io.emit("step_mv", st * 1e3)
    io.emit("if1_delay_ns", d_if * 1e9)
    sigma = io.read_log_value("if1_noise_mv") * 1e-3
    io.emit("noise_margin_sigma", B.noise_margin(m_pay, sent[pay]) / sigma)
    m_pre = B.bit_means(t, dif, starts[pre], d_if)
    io.emit("servo_err_hs", B.servo_error_hs(m_pre, sent[pre], 0.0, st))


if __name__ == "__main__":
    io.main(body)
