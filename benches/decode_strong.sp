PairedTank decode_strong: range hg, -40 dBm
.param pin = -40
.param rng = 1
.include benches/stim/beacon_1ps.inc
.include benches/decode.inc
.end
