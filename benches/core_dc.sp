PairedTank core alone: operating point, balance, IF pole, noise and CW step with ideal 24 GHz drive
.include benches/supply.inc
.option method=trap
.param arf = 16m
.param alo = 40m
* pre-warped 24.0 GHz at h = 1 ps (ptrx.stimulus.prewarp)
.param frf = 23.9546753621e9
Xbias VDD VSS EN ib_lna ib_core ib_lim ib_srv pt_bias
Rl1 ib_lna VSS 40k
Rl3 ib_lim VSS 40k
Rl4 ib_srv VSS 40k
Vicore VDD vddc dc 0
Xcore vddc VSS rf lop lon vrf vlo srvp srvn if1p if1n fast EN ib_core pt_core

* servo stand-in: 25 uA sinks; a bench loop sets if1p = if1n at the operating point, then is held
Isp srvp 0 dc 25u
Isn srvn 0 dc 25u
Gbp srvp 0 if1n if1p 5m
Gbn srvn 0 if1p if1n 5m
Ihp srvp 0 dc 0 ac 1
Ihn srvn 0 dc 0 ac -1

* 24 GHz drive: gate 0 off, 1 on; lop phase against rf 90, 80.5 (mark), 99.5 (space) degrees
Vgate gate 0 PWL(0 0 39.99n 0 40n 1)
Vph ph 0 PWL(0 1.570796 80n 1.570796 80.01n 1.404990 120n 1.404990 120.01n 1.736603)
Brf rf 0 V = v(vrf) + {arf} * v(gate) * sin(6.283185307 * {frf} * time)
Blop lop 0 V = v(vlo) + {alo} * v(gate) * sin(6.283185307 * {frf} * time + v(ph))
Blon lon 0 V = v(vlo) - {alo} * v(gate) * sin(6.283185307 * {frf} * time + v(ph))
Ven EN 0 dc {vdd}
Vfast fast 0 dc 0

.control
set num_threads=1
op
let vsup = v(vdd_src)
let vbias_rc = v(xbias.ns) - v(xbias.nr)
.include benches/bias_check.inc

* operating point
let idd_ma = 1e3 * i(vicore)
let ia_ma = 1e3 * @n.xcore.xa1.nsg13_lv_nmos[ids]
let bal = 5m * (v(if1n) - v(if1p))
let balance_ua = 2e6 * bal
let vrf_v = v(vrf)
let vlo_v = v(vlo)
let srvp_v = v(srvp)
let srvn_v = v(srvn)
let if1p_v = v(if1p)
let if1n_v = v(if1n)
let pg_v = v(xcore.pg)
let mid_v = v(xcore.ma)
echo "idd_ma = $&idd_ma"
echo "istack_ma = $&ia_ma"
echo "balance_ua = $&balance_ua"
echo "vrf_v = $&vrf_v"
echo "vlo_v = $&vlo_v"
echo "srvp_v = $&srvp_v"
echo "srvn_v = $&srvn_v"
echo "if1p_v = $&if1p_v"
echo "if1n_v = $&if1n_v"
echo "pg_v = $&pg_v"
echo "mid_v = $&mid_v"

* hold the balance, open the bench loop
let hold = bal
alter gbp gain = 0
alter gbn gain = 0
alter ihp dc = $&hold
let holdn = -hold
alter ihn dc = $&holdn

* IF pole: differential transimpedance
ac dec 40 1e5 1e10
let zt = mag(v(if1p) - v(if1n)) / 2
let zt0 = zt[0]
let zt3 = 0.7071 * zt0
meas ac fpole when zt = zt3 fall=1
let if_pole_mhz = fpole / 1e6
let zt_kohm = zt0 / 1e3
echo "zt_kohm = $&zt_kohm"
set ztd = "$&zt0"
echo "if_pole_mhz = $&if_pole_mhz"
destroy

* differential noise at if1, 10 kHz to 150 MHz, RF off
noise v(if1p, if1n) ihp dec 40 1e4 1.5e8
setplot noise2
let noise_mv = 1e3 * onoise_total
echo "noise_mv = $&noise_mv"
setplot noise1
destroy

* CW transient: off, 90, mark, space; 20 ns each
save v(if1p) v(if1n) v(srvp) v(srvn)
tran 50p 160n 0 1p
let vd = v(if1p) - v(if1n)
meas tran d_off avg vd from=25n to=40n
meas tran d_ctr avg vd from=65n to=80n
meas tran d_mark avg vd from=105n to=120n
meas tran d_space avg vd from=145n to=160n
meas tran rip pp vd from=75n to=80n
let step_mv = 1e3 * (d_mark - d_space)
let pedestal_steps = (d_ctr - d_off) / (d_mark - d_space)
let ripple_mv = 1e3 * rip
* k12 of a stack at the pins, from the step: mark minus space is K12 arf alo 2 sin(9.5 deg) a stack
let k12 = 1e3 * (d_mark - d_space) / $ztd / (0.016 * 0.040 * 0.330095)
echo "step_mv = $&step_mv"
echo "pedestal_steps = $&pedestal_steps"
echo "ripple_mv = $&ripple_mv"
echo "k12 = $&k12"
.endc
.end
