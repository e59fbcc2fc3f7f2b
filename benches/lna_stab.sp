PairedTank lna_stab: two-port stability of the LNA with its real load, both ranges
.include cells/pt_rx.spice
.include benches/supply.inc
Xdut VDD VDDD VSS VSSA VSSD RFIN EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RXD pt_rx
Crxd RXD VSSD 50f
V1 p1 0 dc 0 ac 1
R1 p1 RFIN 50
V2 p2 0 dc 0 ac 0
R2 p2 p2x 50
C2 p2x xa 1u
Va xa xdut.a dc 0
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
* the trim search needs port 2 off the tank: a 1 uF block to a grounded 50 ohm would load it
alter r2 r = 1e12
.include benches/trim_search.inc
alter r2 r = 50
* range lp
alter v1 ac = 1
alter v2 ac = 0
ac dec 40 0.1e9 100e9
let s11r = real(2 * v(RFIN) - 1)
let s11i = imag(2 * v(RFIN) - 1)
let s21r = real(2 * v(p2x))
let s21i = imag(2 * v(p2x))
wrdata stab_lp_p1.dat s11r s11i s21r s21i
destroy
alter v1 ac = 0
alter v2 ac = 1
ac dec 40 0.1e9 100e9
let s22r = real(2 * v(p2x) - 1)
let s22i = imag(2 * v(p2x) - 1)
let s12r = real(2 * v(RFIN))
let s12i = imag(2 * v(RFIN))
wrdata stab_lp_p2.dat s22r s22i s12r s12i
destroy
* range hg
alter vrange dc = $&vsup
alter v1 ac = 1
alter v2 ac = 0
ac dec 40 0.1e9 100e9
let s11r = real(2 * v(RFIN) - 1)
let s11i = imag(2 * v(RFIN) - 1)
let s21r = real(2 * v(p2x))
let s21i = imag(2 * v(p2x))
wrdata stab_hg_p1.dat s11r s11i s21r s21i
destroy
alter v1 ac = 0
alter v2 ac = 1
ac dec 40 0.1e9 100e9
let s22r = real(2 * v(p2x) - 1)
let s22i = imag(2 * v(p2x) - 1)
let s12r = real(2 * v(RFIN))
let s12i = imag(2 * v(RFIN))
wrdata stab_hg_p2.dat s22r s22i s12r s12i
.endc
.end
