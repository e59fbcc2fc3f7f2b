"""The beacon stimulus of the plan (architecture, "Benches"): packet bits, timing and the FSK phase.

Bit 1 is a mark (24.2 GHz), bit 0 a space (23.8 GHz); 50 Mb/s; the packet is a 4-bit alternating
preamble and a 12-bit payload, repeated as a beacon with packets starting every 0.32 us from t = 0.
"""
import numpy as np

BIT_S = 20e-9                 # 50 Mb/s
F0_HZ = 24.0e9                # centre frequency
DEV_HZ = 200e6                # +-200 MHz deviation: mark 24.2 GHz, space 23.8 GHz
PREAMBLE = (1, 0, 1, 0)
PAYLOAD = (1, 1, 1, 0, 0, 0, 1, 0, 0, 1, 1, 0)   # balanced, one run of three each way
PACKET = PREAMBLE + PAYLOAD
PACKET_S = len(PACKET) * BIT_S                     # 0.32 us


def beacon_bits(t_first, n_packets, packet=PACKET):
    """Bit start times and values of n_packets back-to-back packets starting at t_first (s)."""
    bits = np.tile(np.asarray(packet, dtype=int), n_packets)
    starts = t_first + BIT_S * np.arange(bits.size)
    return starts, bits


def phase_pwl(starts, bits, dev_hz=DEV_HZ):
    """Corner points (t, phi) of the continuous FSK phase phi(t) = 2*pi*dev * integral of (2*bit - 1).

    phi is piecewise linear with a corner at each bit boundary, so a PWL source of phi gives exact
    continuous-phase FSK: the instantaneous frequency steps at each boundary and the phase never jumps.
    The first point is (starts[0], 0)."""
    t = [float(starts[0])]
    phi = [0.0]
    for k, b in enumerate(bits):
        t.append(float(starts[k]) + BIT_S)
        phi.append(phi[-1] + 2 * np.pi * dev_hz * (2 * int(b) - 1) * BIT_S)
    return np.array(t), np.array(phi)
