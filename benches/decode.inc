* decode body: the deck sets .param pin (dBm at the source) and rng (0 lp, 1 hg), and includes its
* stimulus (benches/stim) for the step of the transient below
.include cells/pt_rx.spice
.include benches/supply.inc
.include benches/lna_nodeset.inc
.option method=trap reltol=1e-4
.param amp = {sqrt(8 * 50 * 10 ** ((pin - 30) / 10))}
Xdut VDD VDDD VSS VSSA VSSD RFIN EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RXD pt_rx

* 50 ohm source: FSK from the stimulus, an AC unit in series for the trim search and the noise
Vrfac rfa 0 dc 0 ac 1
Brf rfb rfa V = {amp} * v(gate) * sin(2 * pi * fsrc * time + v(phi))
Rsrc rfb RFIN 50
* the input level as a node, so that `signoff sim --at pin=..` finds it in use
Vpin pin_dbm 0 {pin}

* en: dc high for the search, set to 0 for the transient, plus its edge at t = 0
Ven_dc en_a 0 dc {vdd}
Ven_tr EN en_a PWL(0 0 0.1n {vdd})
Vrange RANGE 0 dc 0
Vrngref rngref 0 dc {rng}
Vt4 TRIM4 0 dc 0
Vt3 TRIM3 0 dc 0
Vt2 TRIM2 0 dc 0
Vt1 TRIM1 0 dc 0
Vt0 TRIM0 0 dc 0
Crxd RXD VSSD 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vsup = v(vdd_src)
let vbias_rc = v(xdut.xbias.ns) - v(xdut.xbias.nr)
let rngsel = v(rngref)
.include benches/bias_check.inc
.include benches/trim_search.inc
* operating-point vectors are out of sight once .noise has made its plots: keep the range as a string
let vr = rngsel * vsup
set vr_str = "$&vr"
alter vrange dc = $vr_str

* if1 noise: en high, servo in its 200 kHz phase, RF off, 10 kHz to 150 MHz
noise v(xdut.if1p, xdut.if1n) vrfac dec 10 1e4 150e6
setplot noise2
let nmv = 1e3 * onoise_total
echo "if1_noise_mv = $&nmv"

* wake and decode from en
alter ven_dc dc = 0
save v(RXD) v(xdut.if1p) v(xdut.if1n) i(vvdd) i(vvddd) v(vddd_src) v(vdd_src)
tran 50p 0.65u 0 1p
meas tran idd_avg avg i(vvdd) from=0.40u to=0.64u
meas tran iddd_avg avg i(vvddd) from=0.40u to=0.64u
let pmw = -1e3 * (v(vdd_src)[0] * idd_avg + v(vddd_src)[0] * iddd_avg)
echo "power_mw = $&pmw"
linearize v(RXD) v(xdut.if1p) v(xdut.if1n) v(vddd_src)
let rxd = v(RXD)
let if1p = v(xdut.if1p)
let if1n = v(xdut.if1n)
let vddd_src = v(vddd_src)
wrdata decode.dat rxd if1p if1n vddd_src
.endc
