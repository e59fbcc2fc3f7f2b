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
set reruns = 0

* h = 1 ps at reltol 1e-4, then 1e-5
tran 50p 60n 0 1p
let tn = time[length(time) - 1]
if tn < 59.9e-9
  let rr = $reruns + 1
  set reruns = "$&rr"
  tran 40p 60n 0 1p
end
.include benches/step_meas.inc
set mh4 = "$&mk"
set sh4 = "$&sp"
option reltol=1e-5
tran 50p 60n 0 1p
let tn = time[length(time) - 1]
if tn < 59.9e-9
  let rr = $reruns + 1
  set reruns = "$&rr"
  tran 40p 60n 0 1p
end
.include benches/step_meas.inc
set mh5 = "$&mk"
set sh5 = "$&sp"

* h/4 = 0.25 ps at reltol 1e-5, then 1e-4
alter vselh dc = 0
alter vselq dc = 1
tran 50p 60n 0 0.25p
let tn = time[length(time) - 1]
if tn < 59.9e-9
  let rr = $reruns + 1
  set reruns = "$&rr"
  tran 40p 60n 0 0.25p
end
.include benches/step_meas.inc
set mq5 = "$&mk"
set sq5 = "$&sp"
option reltol=1e-4
tran 50p 60n 0 0.25p
let tn = time[length(time) - 1]
if tn < 59.9e-9
  let rr = $reruns + 1
  set reruns = "$&rr"
  tran 40p 60n 0 0.25p
end
.include benches/step_meas.inc
set mq4 = "$&mk"
set sq4 = "$&sp"

let step_h4 = 1e3 * ($mh4 - $sh4)
let step_h5 = 1e3 * ($mh5 - $sh5)
let step_q4 = 1e3 * ($mq4 - $sq4)
let step_q5 = 1e3 * ($mq5 - $sq5)
let err4 = 100 * abs(step_h4 / step_q4 - 1)
let err5 = 100 * abs(step_h5 / step_q5 - 1)
let cs4 = abs(($mh4 + $sh4) - ($mq4 + $sq4)) / ($mq4 - $sq4)
let cs5 = abs(($mh5 + $sh5) - ($mq5 + $sq5)) / ($mq5 - $sq5)
echo "step_h_mv = $&step_h4"
echo "step_q_mv = $&step_q4"
echo "step_h_tol5_mv = $&step_h5"
echo "step_q_tol5_mv = $&step_q5"
let errw = err4
if err5 > errw
  let errw = err5
end
let csw = cs4
if cs5 > csw
  let csw = cs5
end
echo "step_err_pct = $&errw"
echo "reruns = $reruns"
echo "centre_shift_hs = $&csw"
.endc
.end
