PairedTank lna_nf: noise figure from RFIN to rf (the mixer's lower gate, from VSS), both ranges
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
set wr_singlescale
set wr_vecnames
op
let vsup = v(vdd_src)
let vbias_rc = v(xdut.xbias.ns) - v(xdut.xbias.nr)
.include benches/bias_check.inc
.include benches/trim_search.inc
set vsup_str = "$&vsup"
noise v(xdut.rf, VSS) vs lin 9 23.8e9 24.2e9
setplot noise1
let sin2 = inoise_spectrum * inoise_spectrum
wrdata nf_lp.dat sin2
alter vrange dc = $vsup_str
noise v(xdut.rf, VSS) vs lin 9 23.8e9 24.2e9
setplot noise3
let sin2 = inoise_spectrum * inoise_spectrum
wrdata nf_hg.dat sin2
.endc
.end
