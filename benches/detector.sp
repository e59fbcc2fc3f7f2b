PairedTank detector: CW steps at if1 with srv held at its RF-off value, range lp, -50 dBm
* Figures (plan: "Benches", detector; design review R1, R2):
*   step_cw_mv      if1 at 24.2 GHz minus if1 at 23.8 GHz (mark minus space), CW, srv held
*   pedestal_steps  abs(if1 at 24.0 GHz minus if1 with RF off) / step_cw (the self-mixing pedestal);
*                   pedestal_signed_steps keeps its sign
*   am_a_pct        abs(a) at 24.2 GHz against 23.8 GHz, difference over their mean, in %, after trim
*   am_lo_pct       the same for lo
* The chain is pt_bias, pt_lna, pt_phs, pt_core and pt_lim as in pt_rx, without the servo: an ideal bench
* loop sets srv at the RF-off operating point (if1 = ifr), then holds that current for the transient.
* Each if1 value is its mean over the last 15 ns of a 40 ns segment (the 48 GHz ripple averages out):
* 0-40 ns RF off, 40-80 ns 24.0 GHz, 80-120 ns 24.2 GHz, 120-160 ns 23.8 GHz, continuous phase.
.include benches/supply.inc
.param pin = -50
.param amp = {sqrt(8 * 50 * 10 ** ((pin - 30) / 10))}
.subckt det_chain VDD VDDD VSS VSSD RFIN EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RXD srv if1 ifr
Xbias VDD VSS EN ib_lna ib_core ib_lim ib_srv pt_bias
Rsrvld ib_srv VSS 40k
Xlna VDD VSS RFIN a EN RANGE ib_lna pt_lna
Xphs VDD VSS a rf lo vrf vlo TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pt_phs
Xcore VDD VSS rf lo vrf vlo srv if1 ifr EN ib_core pt_core
Xlim VDD VSS VDDD VSSD if1 ifr lim1p lim1n lim2p lim2n RXD EN ib_lim pt_lim
.ends det_chain
Xdut VDD VDDD VSS VSSD RFIN EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RXD srv if1 ifr det_chain
* bench servo: a stiff ideal loop at the operating point (gain altered to 0 for the transient) plus the
* held current source (set from the operating point)
Gsrv 0 srv if1 ifr 10m
Isrv 0 srv dc 0
* RF: gate (0 off, 1 on) and phase from PWL sources; 40 ns segments as above
Vgate gate 0 PWL(0 0 39.99n 0 40n 1)
Vphi phi 0 PWL(0 0 80n 0 120n {6.283185307 * 200e6 * 40n} 160n 0)
Vrfac rfa 0 dc 0 ac 1
Brf rfb rfa V = {amp} * v(gate) * sin(2 * pi * 24e9 * time + v(phi))
Rsrc rfb RFIN 50
Ven EN 0 dc {vdd}
Vrange RANGE 0 dc 0
Vt4 TRIM4 0 dc 0
Vt3 TRIM3 0 dc 0
Vt2 TRIM2 0 dc 0
Vt1 TRIM1 0 dc 0
Vt0 TRIM0 0 dc 0
Crxd RXD VSSD 50f
.control
set num_threads=1
op
let vsup = v(vdd_src)
let vbias_rc = v(xdut.xbias.ns) - v(xdut.xbias.nr)
.include benches/bias_check.inc
.include benches/trim_search.inc
* amplitude flatness after trim
ac lin 3 23.8e9 24.2e9
let ama = 200 * abs(mag(v(xdut.a))[2] - mag(v(xdut.a))[0]) / (mag(v(xdut.a))[2] + mag(v(xdut.a))[0])
let amlo = 200 * abs(mag(v(xdut.lo))[2] - mag(v(xdut.lo))[0]) / (mag(v(xdut.lo))[2] + mag(v(xdut.lo))[0])
echo "am_a_pct = $&ama"
echo "am_lo_pct = $&amlo"
destroy
* hold srv at its RF-off operating point
op
let isrv = 10m * (v(if1) - v(ifr))
echo "srv_hold_ua = $&isrv"
let isrv_a = isrv
alter gsrv gain = 0
alter isrv dc = $&isrv_a
save v(if1)
tran 50p 160n 0 1p
meas tran if_off avg v(if1) from=25n to=40n
meas tran if_ctr avg v(if1) from=65n to=80n
meas tran if_mark avg v(if1) from=105n to=120n
meas tran if_space avg v(if1) from=145n to=160n
let stepv = if_mark - if_space
let stepmv = 1e3 * stepv
let peds = (if_ctr - if_off) / stepv
let ped = abs(peds)
echo "step_cw_mv = $&stepmv"
echo "pedestal_signed_steps = $&peds"
echo "pedestal_steps = $&ped"
.endc
.end
