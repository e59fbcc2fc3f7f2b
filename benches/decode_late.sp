PairedTank decode_late: RF off until one packet at 0.32 us, range lp, -50 dBm
.param pin = -50
.param rng = 0
.include benches/stim/late_1ps.inc
.include benches/decode.inc
.end
