PairedTank decode_hg60: range hg, -60 dBm
.param pin = -60
.param rng = 1
.include benches/stim/beacon_1ps.inc
.include benches/decode.inc
.end
