PairedTank lim: the limiter alone - gain, bandwidth, latency, RXD edges, current, power-down current
* Figures (plan: pt_lim budget row):
*   gain_db      small-signal gain from if1-ifr to the last differential stage (l5p-l5n), at 1 kHz
*   bw_mhz       its -3 dB frequency
*   gain_cv_db   gain to the converter output cv (the inverter's input), for the record
*   lat_r_ns, lat_f_ns  if1 step (+-3 mV about ifr, 0.1 ns edges) to RXD crossing VDDD/2
*   tr_ns, tf_ns 10-90 % RXD edges into 50 fF
*   idd_ua       VDD current at the operating point (with the 10 uA ib), ivddd_ua the VDDD current
*   ipd_na       VDD plus VDDD current with en low (power-down)
* ib is an ideal 10 uA source from VDD (pt_bias's role); if1 and ifr are ideal sources at 0.7 V.
.include benches/supply.inc
Iib VDD ib 10u
Xlim VDD VSS VDDD VSSD if1 ifr lim1p lim1n lim2p lim2n rxd en ib pt_lim
Vifr ifr 0 0.7
Vif1 if1 0 dc 0.7 ac 1 pulse(0.697 0.703 10n 0.1n 0.1n 20n 40n)
Ven en 0 {vdd}
Crxd rxd VSSD 50f
.control
set num_threads=1
op
let idd = -i(vvdd) * 1e6
let iddd = -i(vvddd) * 1e6
echo "idd_ua = $&idd"
echo "ivddd_ua = $&iddd"
ac dec 20 1k 10g
let g5 = db(mag(v(xlim.l5p)-v(xlim.l5n)))
let gc = db(mag(v(xlim.cv)))
meas ac gain_db find g5 at=1k
meas ac gain_cv_db find gc at=1k
let g5m3 = gain_db - 3
meas ac bw when g5=g5m3 fall=1
let bw_mhz = bw / 1e6
echo "bw_mhz = $&bw_mhz"
tran 10p 80n
let vh = v(vddd_src) / 2
let v10 = v(vddd_src) * 0.1
let v90 = v(vddd_src) * 0.9
meas tran tr50 when v(rxd)=vh rise=1
meas tran tf50 when v(rxd)=vh fall=1
meas tran r10 when v(rxd)=v10 rise=1
meas tran r90 when v(rxd)=v90 rise=1
meas tran f90 when v(rxd)=v90 fall=1
meas tran f10 when v(rxd)=v10 fall=1
let lat_r_ns = (tr50 - 10.05n) * 1e9
let lat_f_ns = (tf50 - 30.15n) * 1e9
let tr_ns = (r90 - r10) * 1e9
let tf_ns = (f10 - f90) * 1e9
echo "lat_r_ns = $&lat_r_ns"
echo "lat_f_ns = $&lat_f_ns"
echo "tr_ns = $&tr_ns"
echo "tf_ns = $&tf_ns"
alter ven dc = 0
alter iib dc = 0
op
let ipd = (-i(vvdd) - i(vvddd)) * 1e9
echo "ipd_na = $&ipd"
.endc
.end
