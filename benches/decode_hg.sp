PairedTank decode_hg: range hg, -54 dBm
.param pin = -54
.param rng = 1
.include benches/stim/beacon_1ps.inc
.include benches/decode.inc
.end
