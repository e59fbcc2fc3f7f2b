PairedTank core alone: balance, the differential servo current that sets if1p = if1n, no RF
.include benches/supply.inc
Xbias VDD VSS EN ib_lna ib_core ib_lim ib_srv pt_bias
Rl1 ib_lna VSS 40k
Rl3 ib_lim VSS 40k
Rl4 ib_srv VSS 40k
Xcore VDD VSS rf lop lon vrf vlo srvp srvn if1p if1n fast EN ib_core pt_core
* rf, lop and lon at their DC through ideal chokes
Vrf rf vrf dc 0
Vlop lop vlo dc 0
Vlon lon vlo dc 0
* servo stand-in: 25 uA sinks plus a stiff bench loop on if1p - if1n
Isp srvp 0 dc 25u
Isn srvn 0 dc 25u
Gbp srvp 0 if1n if1p 5m
Gbn srvn 0 if1p if1n 5m
Ven EN 0 dc {vdd}
Vfast fast 0 dc 0
.control
set num_threads=1
op
let vsup = v(vdd_src)
let vbias_rc = v(xbias.ns) - v(xbias.nr)
.include benches/bias_check.inc
* balance_ua: sink at srvp minus sink at srvn that the servo must add (its range is +-50 uA)
let balance_ua = 1e6 * 10m * (v(if1n) - v(if1p))
let ifcm_v = (v(if1p) + v(if1n)) / 2
let srvcm_v = (v(srvp) + v(srvn)) / 2
let istack_ma = 1e3 * @n.xcore.xa1.nsg13_lv_nmos[ids]
echo "balance_ua = $&balance_ua"
echo "ifcm_v = $&ifcm_v"
echo "srvcm_v = $&srvcm_v"
echo "istack_ma = $&istack_ma"
.endc
.end
