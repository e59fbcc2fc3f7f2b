PairedTank pdn: supply current with en low, RF off, then RF at -20 dBm
.include cells/pt_rx.spice
.include benches/supply.inc
.include benches/stim/pdn_1ps.inc
.option method=trap reltol=1e-4
.param pin = -20
.param amp = {sqrt(8 * 50 * 10 ** ((pin - 30) / 10))}
Xdut VDD VDDD VSS VSSA VSSD RFIN EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RXD pt_rx
Brf rfb 0 V = {amp} * v(gate) * sin(2 * pi * fsrc * time + v(phi))
Rsrc rfb RFIN 50
* every range and trim gate driven high
Ven EN 0 dc 0
Vrange RANGE 0 dc {vdd}
Vt4 TRIM4 0 dc {vdd}
Vt3 TRIM3 0 dc {vdd}
Vt2 TRIM2 0 dc {vdd}
Vt1 TRIM1 0 dc {vdd}
Vt0 TRIM0 0 dc {vdd}
Crxd RXD VSSD 50f
.control
set num_threads=1
* currents from a transient: a failed operating point would pass silently
save i(vvdd) i(vvddd)
tran 50p 55n 0 1p
meas tran idd0 avg i(vvdd) from=30n to=50n
meas tran iddd0 avg i(vvddd) from=30n to=50n
meas tran idd1 avg i(vvdd) from=50n to=55n
meas tran iddd1 avg i(vvddd) from=50n to=55n
let ioff = -1e6 * (idd0 + iddd0)
let irf = -1e6 * (idd1 + iddd1)
echo "idd_norf_ua = $&ioff"
echo "idd_rf_ua = $&irf"
let iua = ioff
if irf > iua
  let iua = irf
end
echo "idd_ua = $&iua"
.endc
.end
