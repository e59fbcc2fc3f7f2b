PairedTank core alone: power-down current, then the wake with fast high for 0.2 us, no RF
.include benches/supply.inc
.option method=trap
Xbias VDD VSS EN ib_lna ib_core ib_lim ib_srv pt_bias
Rl1 ib_lna VSS 40k
Rl3 ib_lim VSS 40k
Rl4 ib_srv VSS 40k
Vicore VDD vddc dc 0
Xcore vddc VSS rf lop lon vrf vlo srvp srvn if1p if1n fast EN ib_core pt_core
* pt_phs stand-in: rf and the tank2 ends at their DC through chokes, 4 pF at vlo
Lrf vrf rf 10n
Llop vlo lop 250p
Llon vlo lon 250p
Cvlo vlo 0 4p
* servo stand-in: 25 uA sinks, off in power-down
Gsp srvp 0 EN 0 20.8u
Gsn srvn 0 EN 0 20.8u
* EN rises at 50 ns; fast high from EN for 0.2 us
Ven EN 0 PWL(0 0 50n 0 50.1n {vdd})
Vfast fast 0 PWL(0 0 50n 0 50.1n {vdd} 250n {vdd} 250.1n 0)
.control
set num_threads=1
save v(vrf) v(vlo) v(xcore.pg) v(if1p) v(if1n) v(srvp) v(srvn) i(vicore)
tran 0.2n 1.05u 0 0.2n
* power-down current of the core: mean over 20 to 45 ns, EN low
meas tran ipd avg i(vicore) from=20n to=45n
let pdn_ua = 1e6 * ipd
echo "pdn_ua = $&pdn_ua"
* the bias lines at the end of fast (0.25 us) and their drift to 1.05 us
meas tran vrf_f find v(vrf) at=250n
meas tran vrf_e find v(vrf) at=1.05u
meas tran vlo_f find v(vlo) at=250n
meas tran vlo_e find v(vlo) at=1.05u
meas tran pg_f find v(xcore.pg) at=250n
meas tran pg_e find v(xcore.pg) at=1.05u
let vd = v(if1p) - v(if1n)
let vc = (v(if1p) + v(if1n)) / 2
meas tran cm_f find vc at=250n
meas tran cm_e find vc at=1.05u
meas tran d_f find vd at=250n
meas tran d_e find vd at=1.05u
meas tran d_pp pp vd from=300n to=1.05u
let vrf_drift_mv = 1e3 * (vrf_e - vrf_f)
let vlo_drift_mv = 1e3 * (vlo_e - vlo_f)
let pg_drift_mv = 1e3 * (pg_e - pg_f)
let if1cm_drift_mv = 1e3 * (cm_e - cm_f)
let if1d_drift_mv = 1e3 * (d_e - d_f)
let if1d_pp_mv = 1e3 * d_pp
echo "vrf_drift_mv = $&vrf_drift_mv"
echo "vlo_drift_mv = $&vlo_drift_mv"
echo "pg_drift_mv = $&pg_drift_mv"
echo "if1cm_drift_mv = $&if1cm_drift_mv"
echo "if1d_drift_mv = $&if1d_drift_mv"
echo "if1d_pp_mv = $&if1d_pp_mv"
wrdata wake.dat v(vrf) v(vlo) v(xcore.pg) v(if1p) v(if1n)
.endc
.end
