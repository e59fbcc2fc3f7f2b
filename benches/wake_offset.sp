PairedTank wake_offset: the IF path's wake from power-down with +3 and -3 sigma of open-loop balance, no RF
.include benches/supply.inc
Xbias VDD VSS EN ib_lna ib_core ib_lim ib_srv pt_bias
XDL1 ib_lna ib_lna VSS VSS sg13_lv_nmos w=2u l=1u
Xosh VDD VSS EN fast pt_oneshot
Xcore VDD VSS rf lop lon vrf vlo srvp srvn if1p if1n fast EN ib_core pt_core
* rf at vrf and lop, lon at vlo through ideal chokes; 4 pF for pt_phs's centre tap
Vrf rf vrf dc 0
Vlop lop vlo dc 0
Vlon lon vlo dc 0
Cvlo vlo VSS 4p
Xlim VDD VSS VDDD VSSD if1p if1n lim1p lim1n lim2p lim2n RXD EN ib_lim pt_lim
Xsrv VDD VSS lim1p lim1n lim2p lim2n srvp srvn fast EN ib_srv pt_servo
* open-loop balance: half into srvp, half out of srvn (the servo must sink more from srvp), in uA at imb;
* it follows en, as the core's own imbalance is gone in power-down
Vimb imb 0 dc 0
Bimp 0 srvp I = 1e-6 * v(imb) * v(EN) / {vdd}
Bimn srvn 0 I = 1e-6 * v(imb) * v(EN) / {vdd}
Ven EN 0 pwl(0 0 0.1n {vdd})
Crxd RXD VSSD 50f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* typical step at if1 in mV (core_dc, build/c15 of the core helper); sigma of the open-loop balance (30 samples)
let step_mv = 7.75
let sig_ua = 6.63
let hs = step_mv / 2
let ihalf = 3 * sig_ua / 2
echo "hs_mv = $&hs"
save v(if1p) v(if1n) v(fast) v(xsrv.vc) v(xsrv.vr) v(vdd_src) i(vvdd) i(vvddd) i(ven)
* power-down: en held low for 50 ns
alter @ven[pwl] = [ 0 0 1e-6 0 ]
tran 50p 50n 0 50p
meas tran ipd avg i(vvdd) from=40n to=50n
meas tran ipdd avg i(vvddd) from=40n to=50n
let idd_pd_na = -(ipd + ipdd) * 1e9
echo "idd_pd_na = $&idd_pd_na"
let vfull = v(vdd_src)[0]
set vdds = "$&vfull"
alter @ven[pwl] = [ 0 0 0.1e-9 $vdds ]
* +3 sigma
alter vimb dc = $&ihalf
tran 50p 0.45u 0 50p
let ed = (v(if1p) - v(if1n)) * 1e3
meas tran e020 avg ed from=0.1975u to=0.2025u
meas tran e040 avg ed from=0.3975u to=0.4025u
meas tran fr when v(fast) = 0.6 fall=1
let rp020 = e020 / hs
let rp040 = e040 / hs
let fast_us = fr * 1e6
echo "fast_us = $&fast_us"
echo "resid_p_020_hs = $&rp020"
echo "resid_p_040_hs = $&rp040"
meas tran iddw avg i(vvdd) from=0.40u to=0.45u
meas tran ienw avg i(ven) from=0.40u to=0.45u
let idd_ua = -iddw * 1e6
let ien_ua = -ienw * 1e6
echo "idd_ua = $&idd_ua"
echo "ien_ua = $&ien_ua"
set ihkeep = "$&ihalf"
wrdata wake_p.dat ed v(fast) v(xsrv.vc) v(xsrv.vr)
* -3 sigma; the post script turns mV into half steps
let imh = -1 * $ihkeep
alter vimb dc = $&imh
tran 50p 0.45u 0 50p
let ed = (v(if1p) - v(if1n)) * 1e3
meas tran e020 avg ed from=0.1975u to=0.2025u
meas tran e040 avg ed from=0.3975u to=0.4025u
echo "resid_m_020_mv = $&e020"
echo "resid_m_040_mv = $&e040"
wrdata wake_m.dat ed v(fast) v(xsrv.vc) v(xsrv.vr)
.endc
.end
