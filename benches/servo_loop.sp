PairedTank servo_loop: the IF servo's loop gain by Middlebrook injection at srvp and srvn, loop closed at dc
.include benches/supply.inc
.include benches/standin/core.inc
Xbias VDD VSS EN ib_lna ib_core ib_lim ib_srv pt_bias
XDL1 ib_lna ib_lna VSS VSS sg13_lv_nmos w=2u l=1u
XDL2 ib_core ib_core VSS VSS sg13_lv_nmos w=2u l=1u
Xcore VSS scp scn if1p if1n EN standin_core rt=15k
Xlim VDD VSS VDDD VSSD if1p if1n lim1p lim1n lim2p lim2n RXD EN ib_lim pt_lim
Xsrv VDD VSS lim1p lim1n lim2p lim2n sop son fast EN ib_srv pt_servo
* differential injection: series voltage half a side, shunt current half a side
Vip scp sop dc 0 ac 0
Vin scn son dc 0 ac 0
Iip 0 scp dc 0 ac 0
Iin scn 0 dc 0 ac 0
Ven EN 0 dc {vdd}
Vfast fast 0 dc {vdd}
Crxd RXD VSSD 50f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* fast high
op
let vsup = v(vdd_src)
let vbias_rc = v(xbias.ns) - v(xbias.nr)
.include benches/bias_check.inc
let isp = -i(vip) * 1e6
let isn = -i(vin) * 1e6
let if1d = (v(if1p) - v(if1n)) * 1e3
let l1d = (v(lim1p) - v(lim1n)) * 1e3
let l2d = (v(lim2p) - v(lim2n)) * 1e3
let st = (v(xsrv.vc) - v(xsrv.vr)) * 1e3
let if1 = (v(xsrv.f1) - v(xsrv.fs)) / 65e3 * 1e6
let if2 = (v(xsrv.f2) - v(xsrv.fs)) / 65e3 * 1e6
echo "fast: servo_srvp_ua = $&isp servo_srvn_ua = $&isn if1d_mv = $&if1d lim1d_mv = $&l1d lim2d_mv = $&l2d state_mv = $&st if1 $&if1 if2 $&if2"
print v(xsrv.vc) v(xsrv.vr) v(xsrv.gf) v(xsrv.gs) v(xsrv.to) v(xsrv.ts) v(xsrv.fs) v(xsrv.gt) v(lim1p) v(lim2p) v(if1p) v(sop)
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
* fast low
alter vfast dc = 0
op
let vsup = v(vdd_src)
let vbias_rc = v(xbias.ns) - v(xbias.nr)
.include benches/bias_check.inc
let isp = -i(vip) * 1e6
let isn = -i(vin) * 1e6
let if1d = (v(if1p) - v(if1n)) * 1e3
let l1d = (v(lim1p) - v(lim1n)) * 1e3
let l2d = (v(lim2p) - v(lim2n)) * 1e3
let st = (v(xsrv.vc) - v(xsrv.vr)) * 1e3
let if1 = (v(xsrv.f1) - v(xsrv.fs)) / 65e3 * 1e6
let if2 = (v(xsrv.f2) - v(xsrv.fs)) / 65e3 * 1e6
echo "slow: servo_srvp_ua = $&isp servo_srvn_ua = $&isn if1d_mv = $&if1d lim1d_mv = $&l1d lim2d_mv = $&l2d state_mv = $&st if1 $&if1 if2 $&if2"
print v(xsrv.vc) v(xsrv.vr) v(xsrv.gf) v(xsrv.gs) v(xsrv.to) v(xsrv.ts) v(xsrv.fs) v(xsrv.gt) v(lim1p) v(lim2p) v(if1p) v(sop)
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
.endc
.end
