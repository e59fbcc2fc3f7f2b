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
