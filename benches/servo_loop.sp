PairedTank servo_loop: the IF servo's loop gain by Middlebrook injection at srvp and srvn, loop closed at dc
.include benches/supply.inc
.include benches/standin/core.inc
.param rtc = 15k
Xbias VDD VSS EN ib_lna ib_core ib_lim ib_srv pt_bias
XDL1 ib_lna ib_lna VSS VSS sg13_lv_nmos w=2u l=1u
XDL2 ib_core ib_core VSS VSS sg13_lv_nmos w=2u l=1u
Xcore VSS scp scn if1p if1n EN standin_core rt={rtc}
Xlim VDD VSS VDDD VSSD if1p if1n lim1p lim1n lim2p lim2n RXD EN ib_lim pt_lim
Xsrv VDD VSS lim1p lim1n lim2p lim2n sop son fast EN ib_srv pt_servo
* differential injection, half a side: series voltage (Tv), then shunt current (Ti)
Vip scp sop dc 0 ac 0
Vin scn son dc 0 ac 0
Iip 0 scp dc 0 ac 0
Iin scn 0 dc 0 ac 0
* the servo's output currents as voltages (1 V per A), for .noise
Hp np 0 Vip 1
Hn nn 0 Vin 1
Bd nd 0 V = (v(np) - v(nn)) / 2
Ven EN 0 dc {vdd}
Vfast fast 0 dc {vdd}
Crxd RXD VSSD 50f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* core transimpedance 15 kohm: fast high, then low
op
let vsup = v(vdd_src)
let vbias_rc = v(xbias.ns) - v(xbias.nr)
.include benches/bias_check.inc
set vdds = "$&vsup"
let isp = -i(vip) * 1e6
let isn = -i(vin) * 1e6
let if1d = (v(if1p) - v(if1n)) * 1e3
let st = (v(xsrv.vc) - v(xsrv.vr)) * 1e3
echo "fast: servo_srvp_ua = $&isp servo_srvn_ua = $&isn if1d_mv = $&if1d state_mv = $&st"
alter vip ac = 0.5
alter vin ac = -0.5
ac dec 40 1k 1g
let tv = -(v(sop) - v(son)) / (v(scp) - v(scn))
let f = real(frequency)
let tvr = real(tv)
let tvi = imag(tv)
wrdata servo_tv_fast.dat f tvr tvi
alter vip ac = 0
alter vin ac = 0
alter iip ac = 0.5
alter iin ac = 0.5
ac dec 40 1k 1g
let is = -(i(vip) - i(vin)) / 2
let ti = -is / (is + 0.5)
let f = real(frequency)
let tir = real(ti)
let tii = imag(ti)
wrdata servo_ti_fast.dat f tir tii
alter iip ac = 0
alter iin ac = 0
alter vfast dc = 0
op
let vsup = v(vdd_src)
let vbias_rc = v(xbias.ns) - v(xbias.nr)
.include benches/bias_check.inc
let isp = -i(vip) * 1e6
let isn = -i(vin) * 1e6
let if1d = (v(if1p) - v(if1n)) * 1e3
let st = (v(xsrv.vc) - v(xsrv.vr)) * 1e3
echo "slow: servo_srvp_ua = $&isp servo_srvn_ua = $&isn if1d_mv = $&if1d state_mv = $&st"
alter vip ac = 0.5
alter vin ac = -0.5
ac dec 40 1k 1g
let tv = -(v(sop) - v(son)) / (v(scp) - v(scn))
let f = real(frequency)
let tvr = real(tv)
let tvi = imag(tv)
wrdata servo_tv_slow.dat f tvr tvi
alter vip ac = 0
alter vin ac = 0
alter iip ac = 0.5
alter iin ac = 0.5
ac dec 40 1k 1g
let is = -(i(vip) - i(vin)) / 2
let ti = -is / (is + 0.5)
let f = real(frequency)
let tir = real(ti)
let tii = imag(ti)
wrdata servo_ti_slow.dat f tir tii
alter iip ac = 0
alter iin ac = 0
* noise the servo puts into srvp and srvn in the slow phase (A/rtHz, one side and half the difference)
noise v(np) vip dec 10 10k 200meg
setplot previous
wrdata servo_noise_p.dat onoise_spectrum
noise v(nd) vip dec 10 10k 200meg
setplot previous
wrdata servo_noise_d.dat onoise_spectrum
* core transimpedance 10k
alterparam rtc = 10k
reset
alter vfast dc = $vdds
op
let vsup = v(vdd_src)
let vbias_rc = v(xbias.ns) - v(xbias.nr)
.include benches/bias_check.inc
alter vip ac = 0.5
alter vin ac = -0.5
ac dec 40 1k 1g
let tv = -(v(sop) - v(son)) / (v(scp) - v(scn))
let f = real(frequency)
let tvr = real(tv)
let tvi = imag(tv)
wrdata servo_tv_fast_rt10.dat f tvr tvi
alter vip ac = 0
alter vin ac = 0
alter iip ac = 0.5
alter iin ac = 0.5
ac dec 40 1k 1g
let is = -(i(vip) - i(vin)) / 2
let ti = -is / (is + 0.5)
let f = real(frequency)
let tir = real(ti)
let tii = imag(ti)
wrdata servo_ti_fast_rt10.dat f tir tii
alter iip ac = 0
alter iin ac = 0
alter vfast dc = 0
op
let vsup = v(vdd_src)
let vbias_rc = v(xbias.ns) - v(xbias.nr)
.include benches/bias_check.inc
alter vip ac = 0.5
alter vin ac = -0.5
ac dec 40 1k 1g
let tv = -(v(sop) - v(son)) / (v(scp) - v(scn))
let f = real(frequency)
let tvr = real(tv)
let tvi = imag(tv)
wrdata servo_tv_slow_rt10.dat f tvr tvi
alter vip ac = 0
alter vin ac = 0
alter iip ac = 0.5
alter iin ac = 0.5
ac dec 40 1k 1g
let is = -(i(vip) - i(vin)) / 2
let ti = -is / (is + 0.5)
let f = real(frequency)
let tir = real(ti)
let tii = imag(ti)
wrdata servo_ti_slow_rt10.dat f tir tii
alter iip ac = 0
alter iin ac = 0
* core transimpedance 25k
alterparam rtc = 25k
reset
alter vfast dc = $vdds
op
let vsup = v(vdd_src)
let vbias_rc = v(xbias.ns) - v(xbias.nr)
.include benches/bias_check.inc
alter vip ac = 0.5
alter vin ac = -0.5
ac dec 40 1k 1g
let tv = -(v(sop) - v(son)) / (v(scp) - v(scn))
let f = real(frequency)
let tvr = real(tv)
let tvi = imag(tv)
wrdata servo_tv_fast_rt25.dat f tvr tvi
alter vip ac = 0
alter vin ac = 0
alter iip ac = 0.5
alter iin ac = 0.5
ac dec 40 1k 1g
let is = -(i(vip) - i(vin)) / 2
let ti = -is / (is + 0.5)
let f = real(frequency)
let tir = real(ti)
let tii = imag(ti)
wrdata servo_ti_fast_rt25.dat f tir tii
alter iip ac = 0
alter iin ac = 0
alter vfast dc = 0
op
let vsup = v(vdd_src)
let vbias_rc = v(xbias.ns) - v(xbias.nr)
.include benches/bias_check.inc
alter vip ac = 0.5
alter vin ac = -0.5
ac dec 40 1k 1g
let tv = -(v(sop) - v(son)) / (v(scp) - v(scn))
let f = real(frequency)
let tvr = real(tv)
let tvi = imag(tv)
wrdata servo_tv_slow_rt25.dat f tvr tvi
alter vip ac = 0
alter vin ac = 0
alter iip ac = 0.5
alter iin ac = 0.5
ac dec 40 1k 1g
let is = -(i(vip) - i(vin)) / 2
let ti = -is / (is + 0.5)
let f = real(frequency)
let tir = real(ti)
let tii = imag(ti)
wrdata servo_ti_slow_rt25.dat f tir tii
alter iip ac = 0
alter iin ac = 0
.endc
.end
