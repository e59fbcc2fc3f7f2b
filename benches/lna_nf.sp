PairedTank lna_nf: noise figure from RFIN to rf (the mixer's lower gate), both ranges
* Figures (plan: "Benches", lna_nf; pt_lna budget NF <= 5 dB, specification stretch 6 dB), printed by
* benches/post/lna_nf.py from the input-referred noise the deck writes:
*   nf_lp_db, nf_hg_db  worst NF over 23.8..24.2 GHz (9 points), range lp / hg
*   nf_db               the worse of the two (the row's figure)
* .noise of v(rf) against the 50 ohm source Vs (no KLU: it breaks .noise); the input-referred density
* includes the source resistor at the simulation temperature, which the post script removes
* (ptrx.rf.noise_figure_db, T0 = 290 K). The trim code is the decode benches' search result (range lp).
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
set wr_singlescale
set wr_vecnames
op
let vsup = v(vdd_src)
let vbias_rc = v(xdut.xbias.ns) - v(xdut.xbias.nr)
.include benches/bias_check.inc
.include benches/trim_search.inc
set vsup_str = "$&vsup"
noise v(xdut.rf) vs lin 9 23.8e9 24.2e9
setplot noise1
let sin2 = inoise_spectrum * inoise_spectrum
wrdata nf_lp.dat sin2
alter vrange dc = $vsup_str
noise v(xdut.rf) vs lin 9 23.8e9 24.2e9
setplot noise3
let sin2 = inoise_spectrum * inoise_spectrum
wrdata nf_hg.dat sin2
.endc
.end
