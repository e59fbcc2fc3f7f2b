PairedTank offset: decision offset referred to if1 after the servo, no RF (30 mismatch samples at typical)
* Figures (plan: "Benches", offset; design review R9, R11):
*   offset_mv     if1 where RXD crosses VDDD/2 while a current is swept into srv with the servo's
*                 operating-point current held, less if1 at the closed-loop operating point (post script)
*   if1_open_mv   if1 - ifr at the operating point with the servo off (srv current zero): the open-loop
*                 offset of the core for this sample (printed for the review; it gates nothing)
*   servo_op_ua   the servo's output current at the closed-loop operating point (range +-20 uA)
* Chain as in servo_loop: pt_bias, pt_core, pt_lim, pt_servo, rf and lo on vrf and vlo through 1 MOhm.
* 1. op, servo closed (ens high, fast low): the servo nulls lim2; if1_op and its current Is are taken.
* 2. The servo is switched off (ens low: its output current is zero, pt_servo's own power-down) and Is is
*    held by the ideal source Ihold into srv; .dc sweeps Isw, a further current into srv, over +-0.5 uA
*    (+-17 mV at if1 with the core's 34 kOhm) in 0.5 nA steps; the post script finds RXD's crossing.
* signoff runs the samples with the kit's mismatch libraries (mos_tt_mismatch ...), a fixed seed a sample.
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
Vms sc so dc 0
Ihold 0 sc dc 0
Isw 0 sc dc 0
Ven EN 0 dc {vdd}
Vens ENS 0 dc {vdd}
Vfast fast 0 dc 0
Crxd RXD VSSD 50f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 1: closed loop
op
let vsup = v(vdd_src)
let vbias_rc = v(xdut.xbias.ns) - v(xdut.xbias.nr)
.include benches/bias_check.inc
let is_op = -i(vms)
let is_ua = is_op * 1e6
let if1_op = v(if1)
let vmid = v(vddd_src) / 2
echo "servo_op_ua = $&is_ua"
echo "if1_op_v = $&if1_op"
echo "vmid_v = $&vmid"
* 2: servo off, its current held, a current swept into srv
alter vens dc = 0
alter ihold dc = $&is_op
op
let if1_open = (v(if1) - v(ifr)) * 1e3
dc isw -0.5u 0.5u 0.5n
wrdata offset_sweep.dat v(if1) v(rxd)
* the open-loop offset: servo off and no held current
alter ihold dc = 0
op
let if1_open = (v(if1) - v(ifr)) * 1e3
echo "if1_open_mv = $&if1_open"
.endc
.end
