"""The FSK stimulus: phase continuity and the committed includes."""
import numpy as np
import pytest

from ptrx import packet, stimulus


def test_phase_slope_is_the_deviation():
    starts, bits = packet.beacon_bits(0.0, 1)
    t, phi = packet.phase_pwl(starts, bits)
    slope = np.diff(phi) / np.diff(t) / (2 * np.pi)
    assert slope == pytest.approx(np.where(bits == 1, 200e6, -200e6))


def test_committed_includes_are_current():
    assert stimulus.main(["--check"]) == 0


def test_prewarp_of_the_plan_example():
    """At h = 2 ps the trapezoidal rule hears 23.8205 GHz as 24.0 GHz."""
    assert stimulus.prewarp(24.0e9, 2e-12) == pytest.approx(23.8205e9, abs=0.1e6)


def test_prewarp_inverts_the_trapezoidal_map():
    """The rule answers at tan(pi f h) / (pi h); applied to the pre-warped tone it gives f back."""
    h = 1e-12
    for f in (23.8e9, 24.0e9, 24.2e9):
        fs = stimulus.prewarp(f, h)
        assert fs < f
        assert np.tan(np.pi * fs * h) / (np.pi * h) == pytest.approx(f, rel=1e-12)
