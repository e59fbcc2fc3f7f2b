"""Bit decisions and decode figures on synthetic RXD and if1 traces with known answers."""
import numpy as np
import pytest

from ptrx import bits as B
from ptrx.packet import BIT_S, PACKET, beacon_bits

VDD = 1.2


def rxd_trace(starts, bits, delay, t_end, dt=0.05e-9, flips=()):
    """An ideal RXD: the sent NRZ bits delayed by delay, with the listed bit indices inverted."""
    t = np.arange(0, t_end, dt)
    b = np.array(bits).copy()
    for k in flips:
        b[k] ^= 1
    idx = np.clip(np.searchsorted(starts + delay, t, side="right") - 1, 0, len(b) - 1)
    v = np.where(t < starts[0] + delay, 0.0, b[idx] * VDD)
    return t, v


def test_latency_of_a_delayed_square_wave():
    starts, bits = beacon_bits(0.0, 3)
    t, v = rxd_trace(starts, bits, 7.3e-9, 0.96e-6)
    lat = B.latency(t, v, starts, bits, VDD / 2, (0.32e-6, 0.64e-6))
    assert lat == pytest.approx(7.3e-9, abs=0.06e-9)


def test_no_errors_and_wake_for_a_clean_run():
    starts, bits = beacon_bits(0.0, 3)
    t, v = rxd_trace(starts, bits, 12e-9, 0.96e-6)
    pay = slice(20, 32)
    lat = B.latency(t, v, starts, bits, VDD / 2, (0.32e-6, 0.64e-6))
    n = B.errors(B.decide(t, v, starts[pay], lat, VDD / 2), bits[pay])
    assert n == 0
    assert B.wake(0.0, starts[pay][0], lat, n) == pytest.approx(0.412, abs=1e-4)


def test_flipped_bits_are_counted_and_block_wake():
    starts, bits = beacon_bits(0.0, 3)
    t, v = rxd_trace(starts, bits, 5e-9, 0.96e-6, flips=(22, 27))
    pay = slice(20, 32)
    n = B.errors(B.decide(t, v, starts[pay], 5e-9, VDD / 2), bits[pay])
    assert n == 2
    assert B.wake(0.0, starts[pay][0], 5e-9, n) == 99.0


def test_ready_is_the_first_bit_after_the_last_wrong_one():
    starts, bits = beacon_bits(0.0, 2)
    t, v = rxd_trace(starts, bits, 5e-9, 0.70e-6, flips=(3, 9))
    dec = B.decide(t, v, starts, 5e-9, VDD / 2)
    assert B.ready(0.0, starts, dec, bits, 5e-9) == pytest.approx((10 * BIT_S + 5e-9) * 1e6)


def test_a_stuck_rxd_has_no_latency():
    starts, bits = beacon_bits(0.0, 3)
    t = np.arange(0, 0.7e-6, 0.1e-9)
    assert np.isnan(B.latency(t, np.zeros_like(t), starts, bits, VDD / 2, (0.32e-6, 0.64e-6)))


def test_step_and_servo_error_of_a_known_if1():
    """if1 = 2 mV offset + 3 mV at marks, -3 mV at spaces, delayed 4 ns: step 6 mV, servo error
    (2 mV from a 0 threshold) = 2 / 3 half steps."""
    starts, bits = beacon_bits(0.0, 2)
    t = np.arange(0, 0.70e-6, 0.1e-9)
    idx = np.clip(np.searchsorted(starts + 4e-9, t, side="right") - 1, 0, len(bits) - 1)
    if1 = 2e-3 + np.where(bits[idx] == 1, 3e-3, -3e-3)
    pay = slice(20, 32)
    d = B.best_delay(t, if1, starts[pay], bits[pay], np.arange(0, 20e-9, 0.5e-9))
    assert abs(d - 4e-9) <= 5e-9       # any delay that keeps the central half inside the bit
    st = B.step(B.bit_means(t, if1, starts[pay], d), bits[pay])
    assert st == pytest.approx(6e-3, rel=1e-6)
    pre = slice(16, 20)
    assert B.servo_error_hs(B.bit_means(t, if1, starts[pre], d), bits[pre], 0.0, st) == pytest.approx(2 / 3)


def test_crossings_directions():
    t = np.linspace(0, 1, 1001)
    v = np.sin(2 * np.pi * 2 * t)
    assert B.crossings(t, v, 0.0, +1) == pytest.approx([0.5], abs=1e-3)
    assert B.crossings(t, v, 0.0, -1) == pytest.approx([0.25, 0.75], abs=1e-3)


def test_packet_is_the_plans():
    assert PACKET == (1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 0, 1, 1, 0)


def test_noise_margin_known_levels():
    # marks at 1.0 and 0.9, spaces at 0.0 and 0.2: midpoint 0.525; least margin 0.525 - 0.2 = 0.325
    means = [1.0, 0.0, 0.9, 0.2]
    bits = [1, 0, 1, 0]
    assert abs(B.noise_margin(means, bits) - 0.325) < 1e-12


def test_noise_margin_wrong_side_is_negative():
    means = [1.0, 0.0, 0.4, 0.6]           # the second mark lies below, the second space above, the midpoint 0.5
    bits = [1, 0, 1, 0]
    assert abs(B.noise_margin(means, bits) - (-0.1)) < 1e-12
