"""The offset bench's trip measurement on a known transfer."""
import numpy as np
import pytest

from ptrx import dc


def test_offset_at_trip_of_a_shifted_comparator():
    """if1 = 7 kohm * i; RXD trips where if1 = 0.4 mV: the offset is 0.4 mV less if1 at the op (0.1 mV)."""
    i = np.linspace(-1e-6, 1e-6, 2001)
    if1 = 7e3 * i
    rxd = np.where(if1 > 0.4e-3, 1.2, 0.0)
    assert dc.offset_at_trip(i, if1, rxd, 0.6, 0.1e-3) == pytest.approx(0.3e-3, abs=7e3 * 1e-9)


def test_no_trip_is_nan():
    i = np.linspace(0, 1, 11)
    assert np.isnan(dc.offset_at_trip(i, i, np.zeros(11), 0.6, 0.0))
