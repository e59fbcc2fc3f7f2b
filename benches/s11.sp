PairedTank s11: input match of the chain at RFIN, EN high, both ranges, after the trim search
* Figures (plan: "Benches", s11; pt_lna budget):
*   s11_lp_db, s11_hg_db   worst (largest) S11 over 23.6..24.4 GHz (81 points), range lp / hg, in dB
*   gain_lp_db, gain_hg_db worst gain from the RFIN pin to node a over 23.8..24.2 GHz, in dB
*   ic_lp_ma, ic_hg_ma     the LNA npn's collector current at the operating point of each range, mA
* S11 = 2 v(RFIN) - 1 for a 1 V AC EMF behind 50 ohm. The chain is benches/rf_chain.inc (pt_bias, pt_lna,
* pt_phs, pt_core as in pt_rx); the trim code is the one the decode benches' search picks (range lp),
* since tank1 is the LNA's load.
.include benches/supply.inc
.include benches/rf_chain.inc
Xdut VDD VSS RFIN EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rf_chain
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
let iclp = 1e3 * @q.xdut.xlna.xq1.qnpn13g2[ic]
echo "ic_lp_ma = $&iclp"
let vbias_rc = v(xdut.xbias.ns) - v(xdut.xbias.nr)
.include benches/bias_check.inc
.include benches/trim_search.inc
* range lp, then hg (RANGE high), at the searched code
ac lin 81 23.6e9 24.4e9
let s11db = db(2 * v(RFIN) - 1)
let s11w = vecmax(s11db)
let gdb = db(v(xdut.a) / v(RFIN))
let gw = vecmin(gdb[20,60])
echo "s11_lp_db = $&s11w"
echo "gain_lp_db = $&gw"
destroy
alter vrange dc = $&vsup
op
let ichg = 1e3 * @q.xdut.xlna.xq1.qnpn13g2[ic]
echo "ic_hg_ma = $&ichg"
destroy
ac lin 81 23.6e9 24.4e9
let s11db = db(2 * v(RFIN) - 1)
let s11w = vecmax(s11db)
let gdb = db(v(xdut.a) / v(RFIN))
let gw = vecmin(gdb[20,60])
echo "s11_hg_db = $&s11w"
echo "gain_hg_db = $&gw"
.endc
.end
