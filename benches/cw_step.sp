PairedTank cw_step: the detector's CW step at the decode step, servo held, range lp, -50 dBm
.param pin = -50
.include benches/stim/step_1ps.inc
.include benches/cw.inc
* 24.2 GHz for 30 ns, then 23.8 GHz, phase continuous
Brf rfb rfa V = {amp} * sin(time < 30n ? 2 * pi * fmark_h * time : 2 * pi * (fmark_h * 30n + fspace_h * (time - 30n)))
.control
set num_threads=1
op
let vsup = v(vdd_src)
let vbias_rc = v(xdut.xbias.ns) - v(xdut.xbias.nr)
.include benches/bias_check.inc
.include benches/trim_search.inc
.include benches/servo_hold.inc
save v(xdut.if1p) v(xdut.if1n)
tran 50p 60n 0 1p
.include benches/step_meas.inc
let stepmv = 1e3 * (mk - sp)
echo "step_cw_mv = $&stepmv"
.endc
.end
