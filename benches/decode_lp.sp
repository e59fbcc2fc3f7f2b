PairedTank decode, range lp, -50 dBm: trim search, then wake and decode from enable
* Figures: errors, wake_us, ready_us, power_mw, latency_ns, servo_err_hs, trim_code, trim_spare, step_mv.
.param pin = -50
.param rng = 0
.include benches/decode.inc
.end
