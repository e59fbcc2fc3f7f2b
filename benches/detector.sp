PairedTank detector: CW steps with the servo held, range lp, -50 dBm
.param pin = -50
.include benches/stim/detector_1ps.inc
.include benches/cw.inc
Brf rfb rfa V = {amp} * v(gate) * sin(2 * pi * fsrc * time + v(phi))
.control
set num_threads=1
op
let vsup = v(vdd_src)
let vbias_rc = v(xdut.xbias.ns) - v(xdut.xbias.nr)
.include benches/bias_check.inc
.include benches/trim_search.inc
.include benches/servo_hold.inc

* amplitude flatness after trim
ac lin 3 23.8e9 24.2e9
let ama = 200 * (mag(v(xdut.a))[2] - mag(v(xdut.a))[0]) / (mag(v(xdut.a))[2] + mag(v(xdut.a))[0])
let amlo = 200 * (mag(v(xdut.lop))[2] - mag(v(xdut.lop))[0]) / (mag(v(xdut.lop))[2] + mag(v(xdut.lop))[0])
let ama = abs(ama)
let amlo = abs(amlo)
echo "am_a_pct = $&ama"
echo "am_lo_pct = $&amlo"
destroy

* RF off, 24.0, 24.2, 23.8 GHz, 40 ns each; each mean over its last 15 ns
save v(xdut.if1p) v(xdut.if1n)
tran 50p 160n 0 1p
let dif = v(xdut.if1p) - v(xdut.if1n)
meas tran if_off avg dif from=25n to=40n
meas tran if_ctr avg dif from=65n to=80n
meas tran if_mark avg dif from=105n to=120n
meas tran if_space avg dif from=145n to=160n
meas tran rip pp dif from=150n to=160n
let stepv = if_mark - if_space
let stepmv = 1e3 * stepv
let peds = (if_ctr - if_off) / stepv
let ped = abs(peds)
let ripmv = 1e3 * rip
echo "step_cw_mv = $&stepmv"
echo "pedestal_signed_steps = $&peds"
echo "pedestal_steps = $&ped"
echo "ripple_mv = $&ripmv"
.endc
.end
