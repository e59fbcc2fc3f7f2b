PairedTank step_check: the CW step at the decode step h and at h/4, reltol 1e-4 and 1e-5, servo held
.param pin = -50
.include benches/stim/step_1ps.inc
.include benches/cw.inc
* two sources in series, one for each step: 24.2 GHz for 30 ns, then 23.8 GHz
Vselh selh 0 dc 1
Vselq selq 0 dc 0
Brfh rfb rfq V = {amp} * v(selh) * sin(time < 30n ? 2 * pi * fmark_h * time : 2 * pi * (fmark_h * 30n + fspace_h * (time - 30n)))
Brfq rfq rfa V = {amp} * v(selq) * sin(time < 30n ? 2 * pi * fmark_q * time : 2 * pi * (fmark_q * 30n + fspace_q * (time - 30n)))
.control
set num_threads=1
op
let vsup = v(vdd_src)
let vbias_rc = v(xdut.xbias.ns) - v(xdut.xbias.nr)
.include benches/bias_check.inc
.include benches/trim_search.inc
.include benches/servo_hold.inc
save v(xdut.if1p) v(xdut.if1n)
* a run that stops short (timestep too small, seen once at fast_cold) runs again at another print step
* each mean is printed as it is measured; benches/post/step_check.py compares them
* (a value kept in a control variable across runs came back as garbage in CI)

* h = 1 ps at reltol 1e-4, then 1e-5
tran 50p 60n 0 1p
let tn = time[length(time) - 1]
if tn < 59.9e-9
  echo "rerun: h, reltol 1e-4"
  tran 40p 60n 0 1p
end
.include benches/step_meas.inc
let mkmv = 1e3 * mk
let spmv = 1e3 * sp
echo "mark_h4_mv = $&mkmv"
echo "space_h4_mv = $&spmv"
option reltol=1e-5
tran 50p 60n 0 1p
let tn = time[length(time) - 1]
if tn < 59.9e-9
  echo "rerun: h, reltol 1e-5"
  tran 40p 60n 0 1p
end
.include benches/step_meas.inc
let mkmv = 1e3 * mk
let spmv = 1e3 * sp
echo "mark_h5_mv = $&mkmv"
echo "space_h5_mv = $&spmv"

* h/4 = 0.25 ps at reltol 1e-5, then 1e-4
alter vselh dc = 0
alter vselq dc = 1
tran 50p 60n 0 0.25p
let tn = time[length(time) - 1]
if tn < 59.9e-9
  echo "rerun: h/4, reltol 1e-5"
  tran 40p 60n 0 0.25p
end
.include benches/step_meas.inc
let mkmv = 1e3 * mk
let spmv = 1e3 * sp
echo "mark_q5_mv = $&mkmv"
echo "space_q5_mv = $&spmv"
option reltol=1e-4
tran 50p 60n 0 0.25p
let tn = time[length(time) - 1]
if tn < 59.9e-9
  echo "rerun: h/4, reltol 1e-4"
  tran 40p 60n 0 0.25p
end
.include benches/step_meas.inc
let mkmv = 1e3 * mk
let spmv = 1e3 * sp
echo "mark_q4_mv = $&mkmv"
echo "space_q4_mv = $&spmv"
.endc
.end
