PairedTank decode_lp: range lp, -50 dBm
.param pin = -50
.param rng = 0
.include benches/stim/beacon_1ps.inc
.include benches/decode.inc
.end
