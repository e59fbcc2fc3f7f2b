"""S-parameters, mu and noise figure on networks whose answer is known in closed form."""
import numpy as np
import pytest

from ptrx import rf


def test_matched_load_has_no_reflection():
    f = np.linspace(23.6e9, 24.4e9, 9)
    s11 = rf.s11_from_zin(np.full(f.size, 50.0 + 0j))
    assert np.all(np.abs(s11) < 1e-12)
    assert rf.s11_worst_db(f, s11 + 1e-9, (23.6e9, 24.4e9)) < -150


def test_worst_s11_of_a_known_mismatch():
    """100 ohm on 50 ohm: gamma = 1/3, -9.54 dB."""
    f = np.linspace(23.6e9, 24.4e9, 5)
    s11 = rf.s11_from_zin(np.full(f.size, 100.0 + 0j))
    assert rf.s11_worst_db(f, s11, (23.6e9, 24.4e9)) == pytest.approx(20 * np.log10(1 / 3), abs=1e-6)


def test_mu_of_a_matched_attenuator_and_of_an_active_two_port():
    """A matched 6 dB pad (S11 = S22 = 0, S21 = S12 = 0.5): mu = 1 / 0.25 = 4.
    A unilateral amplifier (S12 = 0) with S11 = S22 = 0.5: Delta = S11 S22, so
    mu = (1 - abs(S11)^2) / (abs(S22) (1 - abs(S11)^2)) = 1 / abs(S22) = 2."""
    pad = np.array([[[0, 0.5], [0.5, 0]]], complex)
    assert rf.mu_factor(pad)[0] == pytest.approx(4.0)
    amp = np.array([[[0.5, 0], [3.0, 0.5]]], complex)
    assert rf.mu_factor(amp)[0] == pytest.approx(2.0)


def test_s_from_y_of_a_series_resistor():
    """A 50 ohm series resistor between two 50 ohm ports: S11 = 1/3, S21 = 2/3."""
    g = 1 / 50
    y = np.array([[[g, -g], [-g, g]]], complex)
    s = rf.s_from_y([1e9], y)
    assert s[0, 0, 0] == pytest.approx(1 / 3)
    assert s[0, 1, 0] == pytest.approx(2 / 3)


def test_noise_figure_of_a_noiseless_and_a_3db_amplifier():
    k, t, r = rf.K_BOLTZMANN, rf.T0_K, 50.0
    assert rf.noise_figure_db(4 * k * t * r, r, t) == pytest.approx(0.0, abs=1e-12)
    assert rf.noise_figure_db(2 * 4 * k * t * r, r, t) == pytest.approx(10 * np.log10(2))


def test_s_from_columns_and_mu_min_of_a_pad_and_an_amplifier():
    """Two points: the matched 6 dB pad (mu 4) at 1 GHz and the unilateral amplifier with S11 = S22 = 0.5
    (mu 2) at 2 GHz: the least mu is 2, at 2 GHz."""
    s = rf.s_from_columns([0, 0.5], [0.5, 3.0], [0.5, 0], [0, 0.5])
    assert s.shape == (2, 2, 2)
    assert s[1, 1, 0] == 3.0 and s[0, 0, 1] == 0.5
    mu, f = rf.mu_min([1e9, 2e9], s)
    assert mu == pytest.approx(2.0)
    assert f == 2e9


def test_crossing_of_a_single_tuned_phase():
    """Phase of a parallel tank, atan(2 Q (f0 - f) / f0) + 90 deg: it passes 90 deg exactly at f0."""
    f0, q = 24.1e9, 10.0
    f = np.linspace(22e9, 26e9, 41)
    ph = 90 + np.degrees(np.arctan(2 * q * (f0 - f) / f0))
    assert rf.crossing(f, ph, 90.0) == pytest.approx(f0, rel=1e-4)
    assert np.isnan(rf.crossing(f, ph, 200.0))


def test_am_pct_of_known_amplitudes():
    """1.0 against 1.02: 200 * 0.02 / 2.02 = 1.980 %; the sign follows the upper tone."""
    assert rf.am_pct(1.0, 1.02j) == pytest.approx(200 * 0.02 / 2.02)
    assert rf.am_pct(1.02, -1.0) == pytest.approx(-200 * 0.02 / 2.02)


def test_mirror_error_of_an_exact_mirror_and_of_a_known_skew():
    """lon = -lop gives 0 degrees and 0 %; lon = -1.02 lop e^(j 2 deg) gives 2 degrees and 2 %, with signs;
    lon = +lop (no mirror at all) gives 180 degrees."""
    lop = np.array([1 + 1j, 0.3 - 2j])
    deg, pct = rf.mirror_error(lop, -lop)
    assert np.allclose(deg, 0) and np.allclose(pct, 0)
    deg, pct = rf.mirror_error(lop, -1.02 * lop * np.exp(1j * np.radians(2.0)))
    assert np.allclose(deg, 2.0) and np.allclose(pct, 2.0)
    deg, pct = rf.mirror_error(lop, 0.98 * lop * np.exp(-1j * np.radians(178.0)))
    assert np.allclose(deg, 2.0) and np.allclose(pct, -2.0)
    deg, _ = rf.mirror_error(lop, lop)
    assert np.allclose(abs(deg), 180.0)
    assert rf.worst_signed([0.5, -1.5, 1.0]) == -1.5


def test_least_ratio_of_a_known_step_up():
    """lop = 2.5 j rf at one point and 3 rf at another: the least ratio is 2.5, whatever the phases."""
    rfv = np.array([0.01 + 0.002j, -0.004j])
    lopv = np.array([2.5j, 3.0]) * rfv
    assert rf.least_ratio(lopv, rfv) == pytest.approx(2.5)


def test_step_agreement_of_known_runs():
    """Equal runs agree exactly; a step 3 % larger at h about the same centre is 3 %; a centre moved by a
    quarter of the step is half a half step; the worse tolerance is the one reported."""
    q = (4.0, -4.0)
    assert rf.step_agreement(q, q, q, q) == pytest.approx((0.0, 0.0))
    assert rf.step_agreement((4.12, -4.12), q, q, q) == pytest.approx((3.0, 0.0))
    assert rf.step_agreement(q, (6.0, -2.0), q, q) == pytest.approx((0.0, 0.5))
    err, shift = rf.step_agreement((4.0, -3.6), (4.0, -4.0), q, (4.4, -4.4))
    assert err == pytest.approx(100 * 0.8 / 8.8)         # reltol 1e-5: 8 against 8.8; 1e-4 gives 5 %
    assert shift == pytest.approx(0.2 / 4.0)             # reltol 1e-4: centre 0.2 against a 4 mV half step
