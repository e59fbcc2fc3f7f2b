PairedTank lim: the limiter alone, gain, bandwidth, latency, RXD edges, current, power-down current
.include benches/supply.inc
Xbias VDD VSS en ib_lna ib_core ib ib_srv pt_bias
XDL1 ib_lna ib_lna VSS VSS sg13_lv_nmos w=2u l=1u
XDL2 ib_core ib_core VSS VSS sg13_lv_nmos w=2u l=1u
XDL4 ib_srv ib_srv VSS VSS sg13_lv_nmos w=2u l=1u
Vml VDD vddl 0
Xlim vddl VSS VDDD VSSD if1p if1n lim1p lim1n lim2p lim2n rxd en ib pt_lim
Vcm cm 0 0.575
Vdp if1p cm dc 0 ac 0.5 pulse(-1.5m 1.5m 10n 0.1n 0.1n 20n 40n)
Vdn cm if1n dc 0 ac 0.5 pulse(-1.5m 1.5m 10n 0.1n 0.1n 20n 40n)
Ven en 0 {vdd}
Crxd rxd VSSD 50f
.control
set num_threads=1
* current at the operating point
op
let vsup = v(vdd_src)
let vbias_rc = v(xbias.ns) - v(xbias.nr)
.include benches/bias_check.inc
print v(xlim.cv) v(xlim.cd) v(lim1p) v(lim2p) v(xlim.l3p) v(xlim.t1)
let idd = i(vml) * 1e6
let iddd = -i(vvddd) * 1e6
echo "idd_ua = $&idd"
echo "ivddd_ua = $&iddd"
* gain to the inverter's input and to stage 3, input common mode 0.50, 0.60 and 0.70 V
* gain taken at 1 MHz, bandwidth where it is 3 dB down
foreach vc 0.50 0.60 0.70
  alter vcm dc = $vc
  ac dec 20 100k 10g
  let g3 = db(mag(v(xlim.l3p) - v(xlim.l3n)))
  let g1 = db(mag(v(lim1p) - v(lim1n)))
  let g2 = db(mag(v(lim2p) - v(lim2n)))
  let gc = db(mag(v(xlim.cv)))
  meas ac gainc find gc at=1meg
  let gcm3 = gainc - 3
  meas ac bwc when gc = gcm3 fall=1
  let bwcm = bwc / 1e6
  echo "cm $vc: gain_cv_db = $&gainc bw_cv_mhz = $&bwcm"
  meas ac gain3 find g3 at=1meg
  meas ac gain1 find g1 at=1meg
  meas ac gain2 find g2 at=1meg
  let g3m3 = gain3 - 3
  meas ac bw3 when g3 = g3m3 fall=1
  let bwm = bw3 / 1e6
  echo "cm $vc: gain1_db = $&gain1 gain2_db = $&gain2 gain3_db = $&gain3 bw3_mhz = $&bwm"
  destroy
end
alter vcm dc = 0.575
* latency and edges: +-1.5 mV steps at if1, 0.1 ns edges, rising at 10 ns and falling at 30 ns
tran 10p 60n
let vh = v(vddd_src) / 2
let v10 = v(vddd_src) * 0.1
let v90 = v(vddd_src) * 0.9
meas tran tr50 when v(rxd) = vh rise=1
meas tran tf50 when v(rxd) = vh fall=1
meas tran r10 when v(rxd) = v10 rise=1
meas tran r90 when v(rxd) = v90 rise=1
meas tran f90 when v(rxd) = v90 fall=1
meas tran f10 when v(rxd) = v10 fall=1
let lat_r_ns = (tr50 - 10.05n) * 1e9
let lat_f_ns = (tf50 - 30.15n) * 1e9
let tr_ns = (r90 - r10) * 1e9
let tf_ns = (f10 - f90) * 1e9
echo "lat_r_ns = $&lat_r_ns"
echo "lat_f_ns = $&lat_f_ns"
echo "tr_ns = $&tr_ns"
echo "tf_ns = $&tf_ns"
* power-down: en low, pt_bias off
alter ven dc = 0
op
let ipd = (-i(vvdd) - i(vvddd)) * 1e9
let ipdl = (i(vml) - i(vvddd)) * 1e9
echo "ipd_lim_na = $&ipdl"
echo "ipd_na = $&ipd"
print v(rxd)
.endc
.end
