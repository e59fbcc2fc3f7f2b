"""Post script of wake_offset: reads the residuals of its two runs from run.log and prints

resid_m_020_hs, resid_m_040_hs  the -3 sigma run's residual at 0.20 and 0.40 us, in half steps (hs_mv)
resid_040_hs                    the larger magnitude of the +3 and -3 sigma residuals at 0.40 us
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from ptrx import io  # noqa: E402


def body():
    got = io.read_log_values(["hs_mv", "resid_p_040_hs", "resid_m_020_mv", "resid_m_040_mv"])
    minus = {t: got[f"resid_m_{t}_mv"] / got["hs_mv"] for t in ("020", "040")}
    io.emit("resid_m_020_hs", minus["020"])
    io.emit("resid_m_040_hs", minus["040"])
    io.emit("resid_040_hs", max(abs(got["resid_p_040_hs"]), abs(minus["040"])))


if __name__ == "__main__":
    io.main(body)
