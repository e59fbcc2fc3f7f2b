* The decode bench body, shared by decode_lp, decode_hg and decode_hg60, which set .param pin (dBm,
* available at the source) and rng (0 = lp, 1 = hg) before including it (plan: "Benches", decode stimulus).
* 1. Operating point, EN high, range lp: the bias current is printed; outside +-10% of nominal, quit 1.
* 2. AC trim search: the 32 codes in range lp, the phase of lo against rf at 24.0 GHz; the code nearest
*    90 degrees is kept (trim_code; trim_spare = codes to the nearer end).
* 3. Transient from power-down: EN rises at 0 with the beacon already on air (packets at 0, 0.32 and
*    0.64 us), 0.70 us, maximum step 1 ps. Saves RXD, if1, ifr and the supply currents only.
* 4. power_mw = VDD and VDDD power over packet 1's payload (0.40 to 0.64 us); the post script
*    (benches/post/decode.py) prints errors, latency_ns, wake_us, ready_us, servo_err_hs (and step_mv).
* Also: if1_noise_mv (rms at if1 from .noise, 10 kHz to 150 MHz) and, in the post script,
*    noise_margin_sigma (the least distance of a payload bit mean of if1 from the mark/space midpoint,
*    in those rms units).
.include cells/pt_rx.spice
.include benches/supply.inc
.include benches/stim/beacon.inc
* Newton tolerance of the decode runs: reltol 1e-3 (the project's 1e-4 elsewhere) takes 15% fewer
* iterations a time point at the 1 ps step; the figures are bit decisions and millivolt steps.
.option reltol=1e-3
.param amp = {sqrt(8 * 50 * 10 ** ((pin - 30) / 10))}
Xdut VDD VDDD VSS VSSD RFIN EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RXD pt_rx
* RF source: EMF amp (1 mV at the matched pin at -50 dBm), continuous-phase FSK, 50 ohm; the AC unit
* source in series serves the trim search.
Vrfac rfa 0 dc 0 ac 1
Brf rfb rfa V = {amp} * sin(2 * pi * 24e9 * time + v(phi))
Rsrc rfb RFIN 50
* the input level (dBm) as a node, so that `signoff sim --at pin=..` finds the parameter in use
Vpin pin_dbm 0 {pin}
* EN: DC part (high for the search, altered to 0 for the transient) plus the rising edge at t = 0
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
* the range of the transient, kept as a string: the vectors of the operating point are out of sight
* once the noise analysis has made its own plots
let vr = rngsel * vsup
set vr_str = "$&vr"
* --- IF noise (second review, case 3): output noise at if1 with the chain biased, EN high, the servo
* closed in its 200 kHz phase and RF off, integrated from 10 kHz to 150 MHz (the limiter's bandwidth);
* the post script sets it against the payload's bit means (noise_margin_sigma).
noise v(xdut.if1) vrfac dec 10 1e4 150e6
setplot noise2
let nmv = 1e3 * onoise_total
echo "if1_noise_mv = $&nmv"
* --- the wake transient ---
alter vrange dc = $vr_str
alter ven_dc dc = 0
save v(RXD) v(xdut.if1) v(xdut.ifr) i(vvdd) i(vvddd) v(vddd_src) v(vdd_src)
tran 50p 0.7u 0 1p
meas tran idd_avg avg i(vvdd) from=0.40u to=0.64u
meas tran iddd_avg avg i(vvddd) from=0.40u to=0.64u
let pmw = -1e3 * (v(vdd_src)[0] * idd_avg + v(vddd_src)[0] * iddd_avg)
echo "power_mw = $&pmw"
linearize v(RXD) v(xdut.if1) v(xdut.ifr) v(vddd_src)
let rxd = v(RXD)
let if1 = v(xdut.if1)
let ifr = v(xdut.ifr)
let vddd_src = v(vddd_src)
wrdata decode.dat rxd if1 ifr vddd_src
.endc
