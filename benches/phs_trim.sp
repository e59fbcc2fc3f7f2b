PairedTank phs_trim: the phase shifter's trim - phase of lo against rf per code, LSB, range, AM, levels
* Figures, printed by benches/post/phs_trim.py (plan: pt_phs budget; design review R2, R3):
*   phase_cNN_deg   phase of v(lo)/v(rf) at 24.0 GHz for code NN (range lp)
*   trim_code, trim_spare, trim_dev_deg   the code nearest +90 deg, codes to the nearer end, its distance
*   f90_c00_ghz, f90_c31_ghz   where each end code's phase passes +90 deg; range_ghz = their difference
*   lsb_mhz         local LSB at the picked code (half the f90 step over its two neighbours)
*   lsb_min_mhz, lsb_max_mhz, lsb_mean_mhz   over all 31 steps; monotonic = 1 when every step is > 0
*   end_margin_lo_mhz, end_margin_hi_mhz   24.0 GHz against f90 of code 29 and of code 2 (both > 0: the
*                   search keeps 2 spare codes each end at this corner)
*   dph_m200_deg, dph_p200_deg   phase change from 23.8 to 24.0 and from 24.0 to 24.2 GHz (picked code)
*   am_a_pct, am_lo_pct   200 (|x(24.2)| - |x(23.8)|) / (|x(24.2)| + |x(23.8)|) at the picked code, lp
*   a_mv_lp, rf_mv_lp, lo_mv_lp   least peak amplitude over 23.8..24.2 GHz at -50 dBm available (lp)
*   a_mv_hg, rf_mv_hg, lo_mv_hg   the same at -54 dBm in range hg; phase_hg_deg = phase at 24.0 in hg
* AC runs of the chain (benches/rf_chain.inc) behind a 50 ohm source of 1 V EMF; amplitudes scale by the
* EMF of the available power, sqrt(8 * 50 * P).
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
set vsup_str = "$&vsup"
let vbias_rc = v(xdut.xbias.ns) - v(xdut.xbias.nr)
.include benches/bias_check.inc
* every code: 20..28 GHz in 100 MHz steps, lo/rf as real and imaginary parts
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
  let hr = real(v(xdut.lo) / v(xdut.rf))
  let hi = imag(v(xdut.lo) / v(xdut.rf))
  wrdata phs_code{$kk}.dat hr hi
  destroy
  let k = k + 1
end
* the decode benches' search (range lp) applies its code; then lp and hg at that code
.include benches/trim_search.inc
ac lin 9 23.8e9 24.2e9
let ar = real(v(xdut.a))
let ai = imag(v(xdut.a))
let rr = real(v(xdut.rf))
let ri = imag(v(xdut.rf))
let lr = real(v(xdut.lo))
let li = imag(v(xdut.lo))
wrdata phs_lp.dat ar ai rr ri lr li
destroy
alter vrange dc = $vsup_str
ac lin 9 23.8e9 24.2e9
let ar = real(v(xdut.a))
let ai = imag(v(xdut.a))
let rr = real(v(xdut.rf))
let ri = imag(v(xdut.rf))
let lr = real(v(xdut.lo))
let li = imag(v(xdut.lo))
wrdata phs_hg.dat ar ai rr ri lr li
.endc
.end
