"""Loop gain figures: crossover and phase margin."""
import numpy as np


def crossover(freq_hz, loop_gain):
    """The first frequency where abs(loop gain) falls through 1, interpolated in log-log; nan if none."""
    f = np.asarray(freq_hz, float)
    mag = np.abs(np.asarray(loop_gain, complex))
    below = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if not below.size:
        return float("nan")
    i = below[0]
    lf = np.log(f[i:i + 2])
    lm = np.log(mag[i:i + 2])
    return float(np.exp(lf[0] + (0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))


def phase_margin(freq_hz, loop_gain):
    """Phase margin of a negative-feedback loop from its loop gain T (the return ratio, positive real at
    DC for negative feedback): PM = 180 + phase of T at the crossover, in degrees, the phase unwrapped
    from the lowest frequency. Returns (pm_deg, fc_hz); both nan where abs(T) never falls through 1."""
    f = np.asarray(freq_hz, float)
    t = np.asarray(loop_gain, complex)
    fc = crossover(f, t)
    if not np.isfinite(fc):
        return float("nan"), fc
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph_c = float(np.interp(np.log(fc), np.log(f), ph))
    return 180.0 + ph_c, fc


def middlebrook(tv, ti):
    """Middlebrook's combination of the voltage-injection ratio Tv and the current-injection ratio Ti
    into the loop gain, exact for a single loop whatever the impedances at the break point:
    T = (Tv * Ti - 1) / (Tv + Ti + 2), with Tv = -v_return/v_drive under a series voltage injection and
    Ti = -i_return/i_drive under a shunt current injection at the same point."""
    tv = np.asarray(tv, complex)
    ti = np.asarray(ti, complex)
    return (tv * ti - 1) / (tv + ti + 2)
