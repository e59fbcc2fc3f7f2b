PairedTank phs_trim: lop against rf for every trim code, lop and lon at the searched code, both ranges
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
set vsup_str = "$&vsup"
let vbias_rc = v(xdut.xbias.ns) - v(xdut.xbias.nr)
.include benches/bias_check.inc
* every code, 20..28 GHz in 100 MHz steps; the nodes are taken from VSS, the mixer's ground
let k = 0
while k < 32
  let v4 = vsup * floor(k / 16)
  let v3 = vsup * (floor(k / 8) - 2 * floor(k / 16))
  let v2 = vsup * (floor(k / 4) - 2 * floor(k / 8))
  let v1 = vsup * (floor(k / 2) - 2 * floor(k / 4))
  let v0 = vsup * (k - 2 * floor(k / 2))
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  set kk = "$&k"
  ac lin 81 20e9 28e9
  let hr = real((v(xdut.lop) - v(VSS)) / (v(xdut.rf) - v(VSS)))
  let hi = imag((v(xdut.lop) - v(VSS)) / (v(xdut.rf) - v(VSS)))
  wrdata phs_code{$kk}.dat hr hi
  destroy
  let k = k + 1
end
* the searched code, then lp and hg at that code
.include benches/trim_search.inc
ac lin 9 23.8e9 24.2e9
let ar = real(v(xdut.a) - v(VSS))
let ai = imag(v(xdut.a) - v(VSS))
let rr = real(v(xdut.rf) - v(VSS))
let ri = imag(v(xdut.rf) - v(VSS))
let lr = real(v(xdut.lop) - v(VSS))
let li = imag(v(xdut.lop) - v(VSS))
let nr = real(v(xdut.lon) - v(VSS))
let ni = imag(v(xdut.lon) - v(VSS))
wrdata phs_lp.dat ar ai rr ri lr li nr ni
destroy
alter vrange dc = $vsup_str
ac lin 9 23.8e9 24.2e9
let ar = real(v(xdut.a) - v(VSS))
let ai = imag(v(xdut.a) - v(VSS))
let rr = real(v(xdut.rf) - v(VSS))
let ri = imag(v(xdut.rf) - v(VSS))
let lr = real(v(xdut.lop) - v(VSS))
let li = imag(v(xdut.lop) - v(VSS))
let nr = real(v(xdut.lon) - v(VSS))
let ni = imag(v(xdut.lon) - v(VSS))
wrdata phs_hg.dat ar ai rr ri lr li nr ni
.endc
.end
