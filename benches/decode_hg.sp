PairedTank decode, range hg, -54 dBm: trim search, then wake and decode from enable
* Figures: errors, wake_us, ready_us, power_mw, latency_ns, servo_err_hs, trim_code, trim_spare.
.param pin = -54
.param rng = 1
.include benches/decode.inc
.end
