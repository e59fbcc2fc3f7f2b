"""Post script of the decode benches: reads decode.dat (time, rxd, if1, ifr, vddd_src) that the deck
wrote and prints the decode figures of the plan:

errors       bit errors of packet 1's payload (0.40 to 0.64 us), decided at RXD at each bit centre plus
             the measured latency, against the sent bits; all 12 when RXD never answers (latency unknown)
latency_ns   median delay from each bit edge of packet 1 (0.32 to 0.64 us) to RXD's crossing of VDDD/2
wake_us      EN (t = 0) to packet 1's first payload bit at RXD when errors is 0, else 99
ready_us     EN to the first bit from which every later bit of the run is right, else 99
step_mv      if1's mean at marks minus at spaces over packet 1's payload (central half of each bit,
             bits shifted by the delay that maximises the step); printed only where the deck asks (--step)
noise_margin_sigma  the least distance of a payload bit's if1 mean from the mark/space midpoint, over
             if1's rms noise (if1_noise_mv, which the deck prints from .noise)
servo_err_hs if1's DC over packet 1's preamble (1010, ending at 0.40 us) less ifr's, in half steps
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import numpy as np  # noqa: E402

from ptrx import bits as B  # noqa: E402
from ptrx import io  # noqa: E402
from ptrx.packet import BIT_S, PACKET, beacon_bits  # noqa: E402

T_EN = 0.0
T_END = 0.70e-6
PACKETS = 3                                   # at 0, 0.32 and 0.64 us


def body():
    d = io.read_wrdata("decode.dat", ["time", "rxd", "if1", "ifr", "vddd_src"])
    t = d["time"]
    vth = float(np.median(d["vddd_src"])) / 2
    starts, sent = beacon_bits(0.0, PACKETS)
    p1 = slice(len(PACKET), 2 * len(PACKET))                   # packet 1
    pay = slice(len(PACKET) + 4, 2 * len(PACKET))              # its payload
    pre = slice(len(PACKET), len(PACKET) + 4)                  # its preamble

    lat = B.latency(t, d["rxd"], starts, sent, vth, (starts[p1][0], starts[p1][-1] + BIT_S))
    lat_dec = lat if np.isfinite(lat) else 30e-9               # the plan's latency budget, for the record
    if np.isfinite(lat):
        n_err = B.errors(B.decide(t, d["rxd"], starts[pay], lat, vth), sent[pay])
    else:
        n_err = len(sent[pay])
    judged = starts + BIT_S / 2 + lat_dec < T_END
    dec_all = B.decide(t, d["rxd"], starts[judged], lat_dec, vth)

    io.emit("errors", n_err, "{:d}")
    io.emit("latency_ns", lat * 1e9 if np.isfinite(lat) else 99.0)
    io.emit("wake_us", B.wake(T_EN, starts[pay][0], lat, n_err))
    io.emit("ready_us", B.ready(T_EN, starts[judged], dec_all, sent[judged], lat))

    delays = np.arange(0, 20e-9, 0.5e-9)
    d_if = B.best_delay(t, d["if1"], starts[pay], sent[pay], delays)
    m_pay = B.bit_means(t, d["if1"], starts[pay], d_if)
    st = B.step(m_pay, sent[pay])
    if "--step" in sys.argv:
        io.emit("step_mv", st * 1e3)
    io.emit("if1_delay_ns", d_if * 1e9)
    sigma = io.read_log_value("if1_noise_mv") * 1e-3
    io.emit("noise_margin_sigma", B.noise_margin(m_pay, sent[pay]) / sigma)
    m_pre = B.bit_means(t, d["if1"], starts[pre], d_if)
    thr = float(np.mean(B.bit_means(t, d["ifr"], starts[pre], d_if)))
    io.emit("servo_err_hs", B.servo_error_hs(m_pre, sent[pre], thr, st))


if __name__ == "__main__":
    io.main(body)
