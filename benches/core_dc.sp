PairedTank mixer core alone: operating point, headroom and CW step with ideal 24 GHz drive at rf and lo
* Figures: the core's operating point (vrf, vlo, stack current, lower-FET Vds headroom, if1, ifr), and
* if1 with 16 mV peak at rf and lo at phase 90, 80.5 and 99.5 degrees (lo leading rf), srv held at its
* RF-off value by a bench servo; core_noise_if1_mv = rms noise at if1 (RF off), 0.1 MHz..10 GHz; core_step_mv = if1(80.5 deg) - if1(99.5 deg), core_ped_mv = if1(90) - if1(off).
.include benches/supply.inc
.param arf = 16m
Xbias VDD VSS EN ib_lna ib_core ib_lim ib_srv pt_bias
Rl1 ib_lna VSS 40k
Rl3 ib_lim VSS 40k
Rl4 ib_srv VSS 40k
Xcore VDD VSS rf lo vrf vlo srv if1 ifr EN ib_core pt_core
Vgate gate 0 PWL(0 0 19.99n 0 20n 1)
Vth th 0 PWL(0 1.5708 40n 1.5708 40.01n 1.4050 60n 1.4050 60.01n 1.7366)
Brf rf 0 V = v(vrf) + {arf} * v(gate) * sin(2 * pi * 24e9 * time)
Blo lo 0 V = v(vlo) + {arf} * v(gate) * sin(2 * pi * 24e9 * time + v(th))
Gsrv 0 srv if1 ifr 10m
Isrv 0 srv dc 0 ac 1
Ven EN 0 dc {vdd}
.control
set num_threads=1
op
let vsup = v(vdd_src)
let vbias_rc = v(xbias.ns) - v(xbias.nr)
.include benches/bias_check.inc
let ist = -i(vvdd)
print v(vrf) v(vlo) v(xcore.mm) v(srv) v(if1) v(ifr) ist
let isrv = 10m * (v(if1) - v(ifr))
echo "srv_hold_ua = $&isrv"
let isrv_a = isrv
alter gsrv gain = 0
alter isrv dc = $&isrv_a
ac dec 20 1e6 10e9
let zt = mag(v(if1))
let zt0 = zt[0]
let zt3 = 0.7071 * zt[0]
meas ac f3db when zt = zt3 fall=1
let zk = zt0 / 1e3
echo "core_zt_kohm = $&zk"
destroy
* output noise at if1 (RF off, srv held), integrated 0.1 MHz to 10 GHz: the mixer, load and IF stage
noise v(if1) isrv dec 20 1e5 1e10
setplot noise2
let nmv = 1e3 * onoise_total
echo "core_noise_if1_mv = $&nmv"
setplot noise1
let sv = onoise_spectrum
print frequency[0] sv[0] frequency[40] sv[40] frequency[60] sv[60] frequency[80] sv[80] frequency[100] sv[100] frequency[120] sv[120] frequency[140] sv[140] frequency[160] sv[160]
save v(if1) v(srv)
tran 20p 80n 0 1p
meas tran if_off avg v(if1) from=10n to=20n
meas tran if_90 avg v(if1) from=30n to=40n
meas tran if_m avg v(if1) from=50n to=60n
meas tran if_s avg v(if1) from=70n to=80n
meas tran rip pp v(if1) from=35n to=40n
let stp = 1e3 * (if_m - if_s)
let ped = 1e3 * (if_90 - if_off)
let ripmv = 1e3 * rip
echo "core_step_mv = $&stp"
echo "core_ped_mv = $&ped"
echo "core_ripple_mv = $&ripmv"
.endc
.end
