"""Post script of phs_trim: reads lop/rf per trim code (20..28 GHz) and the node voltages (from VSS) at the
searched code in both ranges, and prints the phase shifter's figures:

phase_cNN_deg, trim_code, trim_spare, trim_dev_deg   phase of lop against rf at 24.0 GHz, the code nearest 90
f90_c00_ghz, f90_c31_ghz, range_ghz   where the end codes pass 90 degrees, and their difference
lsb_mhz (at the picked code), lsb_min_mhz, lsb_max_mhz, lsb_mean_mhz, monotonic
end_margin_lo_mhz, end_margin_hi_mhz   24.0 GHz against f90 of codes 29 and 2 (both > 0: 2 spare codes)
dph_m200_deg, dph_p200_deg   phase moves from 23.8 to 24.0 and 24.0 to 24.2 GHz (picked code, lp)
am_a_pct, am_lo_pct   abs(a), abs(lop) at 24.2 against 23.8 GHz (picked code, lp)
mirror_deg, mirror_pct   lon against -lop, the worst over 23.8..24.2 GHz in either range
lop_over_rf   least abs(lop)/abs(rf) over 23.8..24.2 GHz, range lp
a_mv_lp, rf_mv_lp, lop_mv_lp, lon_mv_lp   least peak amplitudes at -50 dBm (lp); _hg at -54 dBm (hg)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import numpy as np  # noqa: E402

from ptrx import io, rf  # noqa: E402

CODES = 32
F0 = 24.0e9
TARGET = 90.0
P_LP_DBM, P_HG_DBM = -50.0, -54.0


def emf(p_dbm):
    """Peak EMF of a 50 ohm source of available power p_dbm."""
    return np.sqrt(8 * 50 * 10 ** ((p_dbm - 30) / 10))


def phase_deg(h):
    """Phase of lop/rf in degrees, unwrapped along frequency and placed so the 24.0 GHz point lies in
    (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(h)))


def body():
    f90, ph0 = [], []
    for c in range(CODES):
        d = io.read_wrdata(f"phs_code{c}.dat", ["frequency", "hr", "hi"])
        f = d["frequency"]
        ph = phase_deg(d["hr"] + 1j * d["hi"])
        k0 = int(np.argmin(abs(f - F0)))
        shift = 360.0 * np.round((ph[k0] - ((ph[k0] + 180) % 360 - 180)) / 360)
        ph = ph - shift
        ph0.append(ph[k0])
        f90.append(rf.crossing(f, ph, TARGET))
        io.emit(f"phase_c{c:02d}_deg", ph[k0])
    f90 = np.array(f90)
    ph0 = np.array(ph0)
    if not np.all(np.isfinite(f90)):
        raise io.Missing("a code's phase never crosses 90 deg between 20 and 28 GHz")
    code = int(np.argmin(abs(ph0 - TARGET)))
    io.emit("trim_code", code)
    io.emit("trim_spare", min(code, CODES - 1 - code))
    io.emit("trim_dev_deg", abs(ph0[code] - TARGET))
    steps = f90[:-1] - f90[1:]                  # a higher code adds capacitance: f90 falls
    io.emit("f90_c00_ghz", f90[0] / 1e9)
    io.emit("f90_c31_ghz", f90[-1] / 1e9)
    io.emit("range_ghz", (f90[0] - f90[-1]) / 1e9)
    lo_n, hi_n = max(code - 1, 0), min(code + 1, CODES - 1)
    io.emit("lsb_mhz", (f90[lo_n] - f90[hi_n]) / (hi_n - lo_n) / 1e6)
    io.emit("lsb_min_mhz", steps.min() / 1e6)
    io.emit("lsb_max_mhz", steps.max() / 1e6)
    io.emit("lsb_mean_mhz", steps.mean() / 1e6)
    io.emit("monotonic", int(np.all(steps > 0)))
    io.emit("end_margin_lo_mhz", (F0 - f90[CODES - 3]) / 1e6)
    io.emit("end_margin_hi_mhz", (f90[2] - F0) / 1e6)
    mir_deg, mir_pct = [], []
    for rng, p_dbm in (("lp", P_LP_DBM), ("hg", P_HG_DBM)):
        d = io.read_wrdata(f"phs_{rng}.dat", ["frequency", "ar", "ai", "rr", "ri", "lr", "li", "nr", "ni"])
        f = d["frequency"]
        a, r, lo = d["ar"] + 1j * d["ai"], d["rr"] + 1j * d["ri"], d["lr"] + 1j * d["li"]
        lon = d["nr"] + 1j * d["ni"]
        deg, pct = rf.mirror_error(lo, lon)
        mir_deg.append(rf.worst_signed(deg))
        mir_pct.append(rf.worst_signed(pct))
        i_m, i_0, i_p = int(np.argmin(abs(f - 23.8e9))), int(np.argmin(abs(f - F0))), int(np.argmin(abs(f - 24.2e9)))
        ph = np.degrees(np.unwrap(np.angle(lo / r)))
        if rng == "lp":
            io.emit("dph_m200_deg", ph[i_m] - ph[i_0])
            io.emit("dph_p200_deg", ph[i_0] - ph[i_p])
            io.emit("am_a_pct", rf.am_pct(a[i_m], a[i_p]))
            io.emit("am_lo_pct", rf.am_pct(lo[i_m], lo[i_p]))
            io.emit("lop_over_rf", rf.least_ratio(lo, r))
        else:
            io.emit("phase_hg_deg", (ph[i_0] + 180) % 360 - 180)
        e = emf(p_dbm) * 1e3
        io.emit(f"a_mv_{rng}", e * np.min(abs(a)))
        io.emit(f"rf_mv_{rng}", e * np.min(abs(r)))
        io.emit(f"lop_mv_{rng}", e * np.min(abs(lo)))
        io.emit(f"lon_mv_{rng}", e * np.min(abs(lon)))
    io.emit("mirror_deg", rf.worst_signed(mir_deg))
    io.emit("mirror_pct", rf.worst_signed(mir_pct))


if __name__ == "__main__":
    io.main(body)
