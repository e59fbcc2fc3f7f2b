PairedTank servo_loop: loop gain of the IF DC servo by Middlebrook double injection at srv, loop closed at DC
* Figures (plan: "Benches", servo_loop; design review R7):
*   pm_fast_deg, fc_fast_mhz   phase margin and crossover with fast high (the fast phase)
*   pm_slow_deg, fc_slow_khz   the same with fast low (the 200 kHz phase)
*   if1_open_mv                if1 - ifr with the servo off (its en low), the core's own imbalance
*   servo_out_fast_ua, _slow_ua the servo's output current at each operating point
* The chain is pt_bias, pt_core, pt_lim and pt_servo as in pt_rx, without RF: rf and lo sit on the core's
* own vrf and vlo through 1 MOhm (as pt_phs leaves them at DC). The loop is broken at srv between the
* servo's output pin (node so) and the core's TIA input (node sc) by a 0 V source Vinj, so the servo holds
* its operating point (the loop is closed at DC). AC run 1 drives Vinj (series voltage injection):
* Tv = -v(so)/v(sc). AC run 2 drives Iinj into sc (shunt current injection): with Is = -i(Vinj), the
* current from the servo into the node, and the core's current Is + 1, Ti = -Is/(Is + 1). The post
* script reads servo_tv_PH.dat and servo_ti_PH.dat, combines them, T = (Tv Ti - 1)/(Tv + Ti + 2), and takes crossover and margin (ptrx/loop.py).
.include benches/supply.inc
.subckt srv_chain VDD VDDD VSS VSSD EN ENS fast so sc if1 ifr RXD lim2p lim2n
Xbias VDD VSS EN ib_lna ib_core ib_lim ib_srv pt_bias
Rlna ib_lna VSS 50k
Xcore VDD VSS rf lo vrf vlo sc if1 ifr EN ib_core pt_core
Rrf rf vrf 1meg
Rlo lo vlo 1meg
Xlim VDD VSS VDDD VSSD if1 ifr lim1p lim1n lim2p lim2n RXD EN ib_lim pt_lim
Xsrv VDD VSS lim1p lim1n lim2p lim2n so fast ENS ib_srv pt_servo
.ends srv_chain
Xdut VDD VDDD VSS VSSD EN ENS fast so sc if1 ifr RXD lim2p lim2n srv_chain
Vinj sc so dc 0 ac 0
Iinj 0 sc dc 0 ac 0
Ven EN 0 dc {vdd}
Vens ENS 0 dc {vdd}
Vfast fast 0 dc {vdd}
Crxd RXD VSSD 50f
.control
set num_threads=1
* 1: the core's imbalance (servo off, srv current zero): if1 - ifr, for the record
alter vens dc = 0
op
let vsup = v(vdd_src)
let vbias_rc = v(xdut.xbias.ns) - v(xdut.xbias.nr)
.include benches/bias_check.inc
let if1_open = (v(if1) - v(ifr)) * 1e3
echo "if1_open_mv = $&if1_open"
let vfull = v(vdd_src)
alter vens dc = $&vfull
set wr_singlescale
set wr_vecnames
* 2: fast high (plots ac1 voltage injection, ac2 current injection), then fast low (ac3, ac4)
op
let is_fast = -i(vinj) * 1e6
echo "servo_out_fast_ua = $&is_fast"
alter vinj ac = 1
ac dec 40 1k 1g
let tv = -v(so) / v(sc)
let f = real(frequency)
let tvr = real(tv)
let tvi = imag(tv)
wrdata servo_tv_fast.dat f tvr tvi
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1k 1g
let ti = i(vinj) / (1 - i(vinj))
let f = real(frequency)
let tir = real(ti)
let tii = imag(ti)
wrdata servo_ti_fast.dat f tir tii
alter iinj ac = 0
alter vfast dc = 0
op
let is_slow = -i(vinj) * 1e6
echo "servo_out_slow_ua = $&is_slow"
alter vinj ac = 1
ac dec 40 1k 1g
let tv = -v(so) / v(sc)
let f = real(frequency)
let tvr = real(tv)
let tvi = imag(tv)
wrdata servo_tv_slow.dat f tvr tvi
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1k 1g
let ti = i(vinj) / (1 - i(vinj))
let f = real(frequency)
let tir = real(ti)
let tii = imag(ti)
wrdata servo_ti_slow.dat f tir tii
.endc
.end
