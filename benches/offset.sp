PairedTank offset: decision offset referred to if1 after the servo, on the core, no RF
.include benches/supply.inc
Xbias VDD VSS EN ib_lna ib_core ib_lim ib_srv pt_bias
XDL1 ib_lna ib_lna VSS VSS sg13_lv_nmos w=2u l=1u
Xcore VDD VSS rf lop lon vrf vlo scp scn if1p if1n fast EN ib_core pt_core
* rf at vrf and lop, lon at vlo through ideal chokes; 4 pF for pt_phs's centre tap
Vrf rf vrf dc 0
Vlop lop vlo dc 0
Vlon lon vlo dc 0
Cvlo vlo VSS 4p
Xlim VDD VSS VDDD VSSD if1p if1n lim1p lim1n lim2p lim2n RXD EN ib_lim pt_lim
Xsrv VDD VSS lim1p lim1n lim2p lim2n sop son fast EN ib_srv pt_servo
* the servo's outputs through bench switches, opened for the sweep; the servo stays on, so the limiter's load stays
Vmp scp xsp dc 0
Vmn scn xsn dc 0
Smp xsp sop sc 0 swb
Smn xsn son sc 0 swb
Vsc sc 0 dc 1
.model swb sw vt=0.5 vh=0.1 ron=1 roff=1e13
* the servo's current held (srvp and srvn), then a differential current swept: vsw volts give vsw uA,
* half into srvp and half out of srvn
Ihp scp 0 dc 0
Ihn scn 0 dc 0
Vsw sw 0 dc 0
Gp 0 scp sw 0 0.5u
Gn scn 0 sw 0 0.5u
Ven EN 0 dc {vdd}
Vfast fast 0 dc 0
Crxd RXD VSSD 50f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 1: servo closed, slow phase
op
let vsup = v(vdd_src)
let vbias_rc = v(xbias.ns) - v(xbias.nr)
.include benches/bias_check.inc
let isp = i(vmp)
let isn = i(vmn)
let if1_op = v(if1p) - v(if1n)
let vmid = v(vddd_src) / 2
echo "if1_op_v = $&if1_op"
echo "vmid_v = $&vmid"
let ispu = isp * 1e6
let isnu = isn * 1e6
echo "servo_op_srvp_ua = $&ispu"
echo "servo_op_srvn_ua = $&isnu"
* 2: servo disconnected, its currents held by ideal sources, a differential current swept
alter vsc dc = 0
alter ihp dc = $&isp
alter ihn dc = $&isn
dc vsw -2 2 0.001
let if1d = v(if1p) - v(if1n)
wrdata offset_sweep.dat if1d v(rxd)
.endc
.end
