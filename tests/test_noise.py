import math

from ptrx import noise


def test_share_sums_parts_not_printed_totals():
    lines = [
        "onoise_total = 5.0e-09",
        "onoise_total_n.xsrv.xon.nsg13_lv_nmos = 1.0e-03",
        "onoise_total_n.xsrv.xon.nsg13_lv_nmos_idid = 3.0e-09",
        "onoise_total_n.xsrv.xon.nsg13_lv_nmos_flicker = 0.0",
        "onoise_total_n.xsrv.xrop.nr1 = 2.0e-03",
        "onoise_total_n.xsrv.xrop.nr1_body thermal noise = 4.0e-09",
        "onoise_total_n.xcore.xa1.nsg13_lv_nmos_idid = 1.0e-09",
    ]
    s = noise.parse_summary(lines)
    # servo parts: 3 nA and 4 nA rms over 1 MHz -> 5 nA rms -> 5 pA/rtHz
    assert math.isclose(noise.share_density(s, ".xsrv.", 1e6), 5e-12, rel_tol=1e-9)
    assert math.isclose(noise.share_density(s, ".xcore.", 1e6), 1e-12, rel_tol=1e-9)
    assert math.isclose(noise.total_density(s, 1e6), 5e-12, rel_tol=1e-9)
