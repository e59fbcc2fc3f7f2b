PairedTank servo_range: the servo's range against the balance's own imbalance plus and minus 5 sigma, no RF
.include benches/supply.inc
Xbias VDD VSS EN ib_lna ib_core ib_lim ib_srv pt_bias
XDL1 ib_lna ib_lna VSS VSS sg13_lv_nmos w=2u l=1u
Xcore VDD VSS rf lop lon vrf vlo srvp srvn if1p if1n fast EN ib_core pt_core
* rf at vrf and lop, lon at vlo through ideal chokes; 4 pF for pt_phs's centre tap
Vrf rf vrf dc 0
Vlop lop vlo dc 0
Vlon lon vlo dc 0
Cvlo vlo VSS 4p
Xlim VDD VSS VDDD VSSD if1p if1n lim1p lim1n lim2p lim2n RXD EN ib_lim pt_lim
Xsrv VDD VSS lim1p lim1n lim2p lim2n sop son fast EN ib_srv pt_servo
* the servo's outputs through current meters
Vmp srvp sop dc 0
Vmn srvn son dc 0
* the added imbalance: half into srvp, half out of srvn (the servo must sink more from srvp)
Iip 0 srvp dc 0
Iin srvn 0 dc 0
Ven EN 0 dc {vdd}
Vfast fast 0 dc 0
Crxd RXD VSSD 50f
.control
set num_threads=1
* half step: the typical step at if1 (7.75 mV, as wake_offset)
let hs = 7.75 / 2
op
let vsup = v(vdd_src)
let vbias_rc = v(xbias.ns) - v(xbias.nr)
.include benches/bias_check.inc
* the balance's sigma at this corner in uA (core_balance, 30 samples, build/cb_*30), keyed by the corner's
* nominal bias current; a crossing corner takes the largest, fast_cold's
let sig = 8.33
if abs(inom - 9.60) < 0.005
  let sig = 6.88
end
if abs(inom - 9.71) < 0.005
  let sig = 5.42
end
if abs(inom - 6.55) < 0.005
  let sig = 5.53
end
if abs(inom - 14.09) < 0.005
  let sig = 7.54
end
echo "sigma_ua = $&sig"
let ihalf = 5 * sig * 1e-6 / 2
let isrv0 = 1e6 * (i(vmn) - i(vmp))
echo "servo_nominal_ua = $&isrv0"
alter iip dc = $&ihalf
alter iin dc = $&ihalf
op
let rp = abs(v(if1p) - v(if1n)) * 1e3 / hs
let isrvp = 1e6 * (i(vmn) - i(vmp))
echo "servo_plus_ua = $&isrvp"
echo "range_p_hs = $&rp"
* the + injection read back from the source: op vectors of the first plot are gone here
let imh = -1 * @iip[dc]
alter iip dc = $&imh
alter iin dc = $&imh
op
let rm = abs(v(if1p) - v(if1n)) * 1e3 / hs
let isrvm = 1e6 * (i(vmn) - i(vmp))
echo "servo_minus_ua = $&isrvm"
echo "range_m_hs = $&rm"
.endc
.end
