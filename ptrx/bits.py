"""Bit decisions at RXD and the decode figures of the plan (architecture, "Benches", decode stimulus)."""
import numpy as np

from .packet import BIT_S


def crossings(t, v, level, direction=0):
    """Times where v crosses level, linearly interpolated; direction +1 rising, -1 falling, 0 both."""
    t = np.asarray(t, float)
    d = np.asarray(v, float) - level
    s = np.signbit(d)
    idx = np.nonzero(s[:-1] != s[1:])[0]
    out = []
    for i in idx:
        rising = d[i] < 0
        if direction > 0 and not rising or direction < 0 and rising:
            continue
        frac = d[i] / (d[i] - d[i + 1])
        out.append(t[i] + frac * (t[i + 1] - t[i]))
    return np.array(out)


def sample(t, v, times):
    """v at the given times, linearly interpolated (times outside t are an error)."""
    t = np.asarray(t, float)
    times = np.asarray(times, float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError("sample time outside the simulated window")
    return np.interp(times, t, np.asarray(v, float))


def decide(t, rxd, starts, latency_s, vth):
    """Bits decided at RXD: 1 where RXD is above vth at each bit centre plus the latency."""
    return (sample(t, rxd, np.asarray(starts) + BIT_S / 2 + latency_s) > vth).astype(int)


def latency(t, rxd, starts, bits, vth, window):
    """RFIN-to-RXD latency: the median delay from each sent bit edge in window (t0, t1) to the first
    RXD crossing of vth in the same direction after it, within one bit period plus 40 ns.

    Returns nan when no edge of RXD answers a sent edge (RXD stuck)."""
    starts = np.asarray(starts, float)
    bits = np.asarray(bits, int)
    up = crossings(t, rxd, vth, +1)
    dn = crossings(t, rxd, vth, -1)
    delays = []
    for k in range(1, bits.size):
        te = starts[k]
        if not (window[0] <= te < window[1]) or bits[k] == bits[k - 1]:
            continue
        cand = up if bits[k] == 1 else dn
        after = cand[(cand > te) & (cand < te + BIT_S + 40e-9)]
        if after.size:
            delays.append(after[0] - te)
    return float(np.median(delays)) if delays else float("nan")


def errors(decided, sent):
    """Bit errors: the count of decided bits that differ from the sent bits."""
    return int(np.sum(np.asarray(decided, int) != np.asarray(sent, int)))


def wake(t_en, t_first_bit, latency_s, n_errors):
    """EN to the first judged payload bit at RXD (first bit start plus latency), in us;
    99 when the payload has an error or the latency is unknown."""
    if n_errors != 0 or not np.isfinite(latency_s):
        return 99.0
    return (t_first_bit + latency_s - t_en) * 1e6


def ready(t_en, starts, decided, sent, latency_s):
    """EN to the start (at RXD) of the first bit from which every later bit is right, in us;
    99 when the last bit is wrong or the latency is unknown."""
    wrong = np.nonzero(np.asarray(decided, int) != np.asarray(sent, int))[0]
    if not np.isfinite(latency_s) or (wrong.size and wrong[-1] == len(sent) - 1):
        return 99.0
    k = 0 if not wrong.size else wrong[-1] + 1
    return (starts[k] + latency_s - t_en) * 1e6


def bit_means(t, v, starts, delay_s, frac=0.5):
    """Mean of v over the central frac of each bit, the bits shifted by delay_s."""
    out = []
    for s in np.asarray(starts, float):
        a = s + delay_s + BIT_S * (1 - frac) / 2
        b = a + BIT_S * frac
        m = (t >= a) & (t <= b)
        if not m.any():
            raise ValueError("no sample inside a bit window")
        out.append(np.mean(np.asarray(v, float)[m]))
    return np.array(out)


def best_delay(t, v, starts, bits, delays):
    """The delay (from the candidates) that maximises the mark-minus-space difference of bit means."""
    bits = np.asarray(bits, int)
    score = [abs(step(bit_means(t, v, starts, d), bits)) for d in delays]
    return float(delays[int(np.argmax(score))])


def step(means, bits):
    """Mark-to-space step: the mean of the bit means at marks minus that at spaces."""
    bits = np.asarray(bits, int)
    means = np.asarray(means, float)
    if bits.min() == bits.max():
        raise ValueError("the step needs both marks and spaces")
    return float(means[bits == 1].mean() - means[bits == 0].mean())


def servo_error_hs(means_window, bits_window, threshold, step_v):
    """Servo state in half steps: the DC of if1 over a balanced window of bits (its bit means
    averaged with equal weight for marks and spaces) less the decision threshold, over step/2."""
    bits_window = np.asarray(bits_window, int)
    m = np.asarray(means_window, float)
    mid = 0.5 * (m[bits_window == 1].mean() + m[bits_window == 0].mean())
    return float((mid - threshold) / (step_v / 2))


def noise_margin(means, bits):
    """Least margin of the bit means from the mark/space midpoint, on the side of the sent bit: for each
    bit, (mean - midpoint) for a mark and (midpoint - mean) for a space, where the midpoint is half way
    between the mean of the mark means and that of the space means; the minimum over the bits (negative
    when some bit lies on the wrong side)."""
    bits = np.asarray(bits, int)
    means = np.asarray(means, float)
    mid = 0.5 * (means[bits == 1].mean() + means[bits == 0].mean())
    side = np.where(bits == 1, 1.0, -1.0)
    return float(np.min(side * (means - mid)))
