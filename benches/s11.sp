PairedTank s11: input match at RFIN and gain from the RFIN pin to a, both ranges, at the searched trim code
.include cells/pt_rx.spice
.include benches/supply.inc
Xdut VDD VDDD VSS VSSA VSSD RFIN EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RXD pt_rx
Crxd RXD VSSD 50f
Vs src 0 dc 0 ac 1
Rs src RFIN 50
Ven EN 0 dc {vdd}
Vrange RANGE 0 dc 0
Vt4 TRIM4 0 dc 0
Vt3 TRIM3 0 dc 0
Vt2 TRIM2 0 dc 0
Vt1 TRIM1 0 dc 0
Vt0 TRIM0 0 dc 0
.control
set num_threads=1
op
let vsup = v(vdd_src)
set vsup_str = "$&vsup"
let iclp = 1e3 * @q.xdut.xlna.xq1.qnpn13g2[ic]
let ic2lp = 1e3 * @q.xdut.xlna.xq2.qnpn13g2[ic]
echo "ic_lp_ma = $&iclp"
echo "ic2_lp_ma = $&ic2lp"
let iddlp = -1e3 * (i(vvdd) + i(vvddd))
echo "idd_lp_ma = $&iddlp"
let vbias_rc = v(xdut.xbias.ns) - v(xdut.xbias.nr)
.include benches/bias_check.inc
.include benches/trim_search.inc
* S11 from the 1 V EMF behind 50 ohm; gain to a from VSS, least over 23.8..24.2 GHz
ac lin 81 23.6e9 24.4e9
let s11db = db(2 * v(RFIN) - 1)
let s11w = vecmax(s11db)
let gdb = db((v(xdut.a) - v(VSS)) / v(RFIN))
let gw = vecmin(gdb[20,60])
echo "s11_lp_db = $&s11w"
echo "gain_lp_db = $&gw"
destroy
alter vrange dc = $vsup_str
op
let ichg = 1e3 * @q.xdut.xlna.xq1.qnpn13g2[ic]
let ic2hg = 1e3 * @q.xdut.xlna.xq2.qnpn13g2[ic]
echo "ic_hg_ma = $&ichg"
echo "ic2_hg_ma = $&ic2hg"
let iddhg = -1e3 * (i(vvdd) + i(vvddd))
echo "idd_hg_ma = $&iddhg"
destroy
ac lin 81 23.6e9 24.4e9
let s11db = db(2 * v(RFIN) - 1)
let s11w = vecmax(s11db)
let gdb = db((v(xdut.a) - v(VSS)) / v(RFIN))
let gw = vecmin(gdb[20,60])
echo "s11_hg_db = $&s11w"
echo "gain_hg_db = $&gw"
.endc
.end
