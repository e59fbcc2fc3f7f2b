"""S-parameters, stability and noise figure (scikit-rf for the two-port algebra)."""
import numpy as np
import skrf

K_BOLTZMANN = 1.380649e-23
T0_K = 290.0                      # the noise figure's reference temperature


def network(freq_hz, s, z0=50.0):
    """A scikit-rf Network from frequencies (Hz) and S of shape (n, 2, 2) or (n,) for one port."""
    s = np.asarray(s, complex)
    if s.ndim == 1:
        s = s.reshape(-1, 1, 1)
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(freq_hz, float), unit="hz"),
                        s=s, z0=z0)


def s11_from_zin(zin, z0=50.0):
    """Reflection coefficient of an input impedance against z0."""
    zin = np.asarray(zin, complex)
    return (zin - z0) / (zin + z0)


def s11_worst_db(freq_hz, s11, band):
    """Worst (largest) abs(S11) in dB over band (f_lo, f_hi), both ends included."""
    f = np.asarray(freq_hz, float)
    m = (f >= band[0] - 1) & (f <= band[1] + 1)
    if not m.any():
        raise ValueError("no frequency point inside the band")
    return float(np.max(network(f[m], np.asarray(s11)[m]).s_db[:, 0, 0]))


def mu_factor(s):
    """Edwards-Sinsky mu of a two-port, S of shape (n, 2, 2):
    mu = (1 - abs(S11)^2) / (abs(S22 - Delta * conj(S11)) + abs(S12 * S21)); mu > 1 is unconditional."""
    s = np.asarray(s, complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def s_from_y(freq_hz, y, z0=50.0):
    """S of a two-port from its Y matrix (n, 2, 2), through scikit-rf."""
    return skrf.network.y2s(np.asarray(y, complex), z0=z0)


def noise_figure_db(inoise_v2_hz, r_source, temp_k):
    """Noise figure from the input-referred noise density (V^2/Hz, source resistor included, the source
    resistor at temp_k as in the simulation): F = 1 + (Sv_in - 4 k temp_k Rs) / (4 k T0 Rs), T0 = 290 K."""
    sv = np.asarray(inoise_v2_hz, float)
    src_sim = 4 * K_BOLTZMANN * temp_k * r_source
    f = 1 + (sv - src_sim) / (4 * K_BOLTZMANN * T0_K * r_source)
    return 10 * np.log10(f)


def s_from_columns(s11, s21, s12, s22):
    """S of shape (n, 2, 2) from its four entries, each of shape (n,)."""
    s11, s21, s12, s22 = (np.asarray(x, complex) for x in (s11, s21, s12, s22))
    s = np.empty((s11.size, 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


def mu_min(freq_hz, s):
    """The least mu over the given points and the frequency where it lies: (mu, f)."""
    mu = mu_factor(s)
    k = int(np.argmin(mu))
    return float(mu[k]), float(np.asarray(freq_hz, float)[k])


def crossing(x, y, level):
    """x where y first crosses level (linear interpolation between the two points that bracket it);
    nan when y never reaches it. Used for the frequency at which a tank's phase passes 90 degrees."""
    x = np.asarray(x, float)
    y = np.asarray(y, float) - level
    idx = np.nonzero(np.signbit(y[:-1]) != np.signbit(y[1:]))[0]
    if idx.size == 0:
        return float("nan")
    k = idx[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def am_pct(v_lo, v_hi):
    """Amplitude difference between two tones in % of their mean: 200 (|v_hi| - |v_lo|) / (|v_hi| + |v_lo|)."""
    a, b = abs(complex(v_lo)), abs(complex(v_hi))
    return 200.0 * (b - a) / (a + b)


def mirror_error(v_p, v_n):
    """How far v_n is from the mirror image of v_p: the phase of v_n against -v_p in degrees, wrapped into
    (-180, 180], and abs(v_n) / abs(v_p) - 1 in %. Both are zero for v_n = -v_p."""
    v_p = np.asarray(v_p, complex)
    v_n = np.asarray(v_n, complex)
    r = v_n / -v_p
    return np.degrees(np.angle(r)), 100.0 * (np.abs(r) - 1.0)


def worst_signed(x):
    """The entry of x with the largest magnitude, with its sign."""
    x = np.asarray(x, float)
    return float(x[int(np.argmax(np.abs(x)))])


def least_ratio(num, den):
    """The least abs(num) / abs(den) over the points given."""
    return float(np.min(np.abs(np.asarray(num, complex)) / np.abs(np.asarray(den, complex))))


def step_agreement(h4, h5, q4, q5):
    """How far the CW step and its centre at the decode step h stand from those at h/4. Each argument is
    (mark, space), the mean differential output over the end of the mark and of the space, for the step
    (h or q = h/4) and reltol (4 for 1e-4, 5 for 1e-5) named. Returns the worse of the two tolerances of
    100 abs(step_h / step_q - 1), in %, and of abs(centre_h - centre_q) / (step_q / 2), in half steps,
    where step = mark - space and centre = (mark + space) / 2."""
    err, shift = [], []
    for (mh, sh), (mq, sq) in ((h4, q4), (h5, q5)):
        step_h, step_q = mh - sh, mq - sq
        err.append(100.0 * abs(step_h / step_q - 1.0))
        shift.append(abs((mh + sh) / 2.0 - (mq + sq) / 2.0) / (step_q / 2.0))
    return max(err), max(shift)
