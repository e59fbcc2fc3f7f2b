"""Phase margin on loops with a known answer."""
import numpy as np
import pytest

from ptrx import loop


def test_one_pole_integrator_loop():
    """T = wc / (j w): crossover at fc, phase -90 deg, margin 90 deg."""
    f = np.logspace(3, 9, 601)
    t = 1e6 / (1j * f)
    pm, fc = loop.phase_margin(f, t)
    assert fc == pytest.approx(1e6, rel=1e-3)
    assert pm == pytest.approx(90.0, abs=0.1)


def test_two_pole_loop_of_known_margin():
    """T = A / ((1 + s/p1)(1 + s/p2)) with A = 1000, p1 = 1 kHz, p2 = 1 MHz: the margin follows from the
    exact crossover, found here by bisection of abs(T) = 1."""
    a, p1, p2 = 1000.0, 1e3, 1e6
    f = np.logspace(1, 9, 4001)
    T = lambda x: a / ((1 + 1j * x / p1) * (1 + 1j * x / p2))
    lo, hi = 1e3, 1e8
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(T(mid)) > 1 else (lo, mid)
    pm_exact = 180 + np.degrees(np.angle(T(lo)))
    pm, fc = loop.phase_margin(f, T(f))
    assert fc == pytest.approx(lo, rel=2e-3)
    assert pm == pytest.approx(pm_exact, abs=0.2)


def test_middlebrook_recovers_the_loop_gain():
    """With Tv = T (1 + Zs/Zl) + Zs/Zl and Ti = T (1 + Zl/Zs) + Zl/Zs, (Tv Ti - 1)/(Tv + Ti + 2) = T."""
    T = np.array([10 + 2j, 0.5 - 1j])
    r = np.array([0.3 + 0.1j, 4.0])       # Zs / Zl
    tv = T * (1 + r) + r
    ti = T * (1 + 1 / r) + 1 / r
    assert loop.middlebrook(tv, ti) == pytest.approx(T)


def test_no_crossover_is_nan():
    f = np.logspace(3, 6, 10)
    pm, fc = loop.phase_margin(f, np.full(f.size, 0.5 + 0j))
    assert np.isnan(pm) and np.isnan(fc)
