PairedTank startup: pt_bias settling, pt_oneshot width and the LNA's settling from EN
* gear: under trap a settled branch current drifts over microseconds at a 1 ns step (docs/failures.md)
.option method=gear

* case A: EN rises at 2 us on a settled VDD
VSA sa 0 PWL(0 0 0.1u {vdd})
LVA sa va1 1n
RVA va1 vdda 0.2
LGA vssa 0 50p
VENA ena vssa PWL(0 0 2u 0 2.001u {vdd})
XBA vdda vssa ena oa1 oa2 oa3 oa4 pt_bias
VIA oa2 oa2s 0
XDA1 oa1 oa1 vssa vssa sg13_lv_nmos w=2u l=1u
XDA2 oa2s oa2s vssa vssa sg13_lv_nmos w=2u l=1u
XDA3 oa3 oa3 vssa vssa sg13_lv_nmos w=2u l=1u
XDA4 oa4 oa4 vssa vssa sg13_lv_nmos w=2u l=1u
XOA vdda vssa ena fasta pt_oneshot
CFA fasta vssa 50f

* case C: the LNA from EN, timed on its supply current
VSC sc 0 PWL(0 0 0.1u {vdd})
LVC sc vc1 1n
RVC vc1 vddc 0.2
LGC vssc 0 50p
LGCA vssac 0 50p
VENC enc 0 PWL(0 0 2u 0 2.001u {vdd})
XBC vddc vssc enc oc1 oc2 oc3 oc4 pt_bias
XDC2 oc2 oc2 vssc vssc sg13_lv_nmos w=2u l=1u
XDC3 oc3 oc3 vssc vssc sg13_lv_nmos w=2u l=1u
XDC4 oc4 oc4 vssc vssc sg13_lv_nmos w=2u l=1u
VIC vddc vddlc 0
XLC vddlc vssc vssac rfc ac enc 0 oc1 pt_lna
RSC rfc 0 50
CAC ac vssc 100f                ; tank1's capacitance on a

* case B: EN tied high while VDD ramps over 10 us, timed from 95% of VDD
VSB sb 0 PWL(0 0 10u {vdd})
LVB sb vb1 1n
RVB vb1 vddb 0.2
LGB vssb 0 50p
VENB enb vssb PWL(0 0 10u {vdd})
XBB vddb vssb enb ob1 ob2 ob3 ob4 pt_bias
VIB ob2 ob2s 0
XDB1 ob1 ob1 vssb vssb sg13_lv_nmos w=2u l=1u
XDB2 ob2s ob2s vssb vssb sg13_lv_nmos w=2u l=1u
XDB3 ob3 ob3 vssb vssb sg13_lv_nmos w=2u l=1u
XDB4 ob4 ob4 vssb vssb sg13_lv_nmos w=2u l=1u
XOB vddb vssb enb fastb pt_oneshot
CFB fastb vssb 50f

.csparam vdd_c = {vdd}
.csparam rsh_c = {rsh_rppd}
.save i(VIA) i(VIB) i(VSA) i(VIC) v(fasta) v(xba.ns) v(xba.nr)
.control
set num_threads=1
let settle_a_us = 99
let settle_b_us = 99
let fast_us = 99
let ib_ua = 99
let icore_ua = 99
let idd_ua = 99
let ta_cross = 99
let tb_cross = 99
let ta01_cross = 99
let settle01_a_us = 99
let fa_rise = 99
let fa_fall = 99
let ifin_a = 99
let ifin_b = 99
let ins_a = 99
let idd_a = 99
let lna_settle_ns = 99
let lna_ma = 99
let ifin_c = 99
let tc_cross = 99
tran 0.2n 12u 0 1n
meas tran ifin_a avg i(VIA) from=3.8u to=4.0u
meas tran ifin_b avg i(VIB) from=11.8u to=12u
meas tran ifin_c avg i(VIC) from=3.8u to=4.0u
let vrc = v(xba.ns) - v(xba.nr)
meas tran ins_a avg vrc from=3.8u to=4.0u
meas tran idd_a avg i(VSA) from=3.8u to=4.0u
* error vectors: 1 before the timing origin, then |I/Ifinal - 1|
let erra = (time lt 2.001u) + (time ge 2.001u) * abs(i(VIA) / ifin_a - 1)
let errb = (time lt 9.5u) + (time ge 9.5u) * abs(i(VIB) / ifin_b - 1)
let vhalf = vdd_c / 2
meas tran ta_cross when erra = 0.05 cross=last
meas tran ta01_cross when erra = 0.001 cross=last
meas tran tb_cross when errb = 0.05 cross=last
let errc = (time lt 2.001u) + (time ge 2.001u) * abs(i(VIC) / ifin_c - 1)
meas tran tc_cross when errc = 0.05 cross=last
meas tran fa_rise when v(fasta) = $&vhalf rise=1
meas tran fa_fall when v(fasta) = $&vhalf fall=1
* a final current under 1 uA (no start) leaves the settle figures at 99
if abs(ifin_a) lt 1u
  let ta_cross = 99
  let ta01_cross = 99
end
if abs(ifin_b) lt 1u
  let tb_cross = 99
end
* an LNA that never reaches 0.5 mA has not started
if abs(ifin_c) lt 0.5m
  let tc_cross = 99
end
if tc_cross lt 98
  let lna_settle_ns = (tc_cross - 2.001u) * 1e9
end
if ifin_c lt 98
  let lna_ma = ifin_c * 1e3
end
if ta_cross lt 98
  let settle_a_us = (ta_cross - 2.001u) * 1e6
end
if ta01_cross lt 98
  let settle01_a_us = (ta01_cross - 2.001u) * 1e6
end
if tb_cross lt 98
  let settle_b_us = (tb_cross - 9.5u) * 1e6
  if settle_b_us lt 0
    let settle_b_us = 0
  end
end
if (fa_rise lt 98) & (fa_fall lt 98)
  let fast_us = (fa_fall - fa_rise) * 1e6
end
if ifin_a lt 98
  let ib_ua = ifin_a * 1e6
end
if ins_a lt 98
* XRC at the corner's rppd sheet resistance: w=1u l=37u, weff 1.006u, head 35 ohm
  let icore_ua = ins_a / (rsh_c * 37 / 1.006 + 35) * 1e6
end
if idd_a lt 98
  let idd_ua = -idd_a * 1e6
end
let settle_us = settle_a_us
if settle_b_us gt settle_a_us
  let settle_us = settle_b_us
end
echo settle_a_us = $&settle_a_us
echo settle_b_us = $&settle_b_us
echo settle_us = $&settle_us
echo settle01_a_us = $&settle01_a_us
echo fast_us = $&fast_us
echo ib_ua = $&ib_ua
echo icore_ua = $&icore_ua
echo idd_ua = $&idd_ua
echo lna_settle_ns = $&lna_settle_ns
echo lna_ma = $&lna_ma
.endc
.end
