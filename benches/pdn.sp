PairedTank power-down: supply current with EN low and RF on at -20 dBm
* Figure: idd_ua = VDD plus VDDD supply current, mean of the last 50 ns of a 300 ns transient (taken
* from a transient, not an operating point: a failed operating point would silently become a
* transient one); maximum step 5 ps (8 points a 24 GHz cycle: the figure is a mean current, not a
* resonance). RANGE high and trim code 31 so that every range and trim gate is driven high.
.include cells/pt_rx.spice
.include benches/supply.inc
.param pin = -20
.param amp = {sqrt(8 * 50 * 10 ** ((pin - 30) / 10))}
Xdut VDD VDDD VSS VSSD RFIN EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RXD pt_rx
Brf rfb 0 V = {amp} * sin(2 * pi * 24e9 * time)
Rsrc rfb RFIN 50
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
save i(vvdd) i(vvddd)
tran 50p 300n 0 5p
meas tran idd avg i(vvdd) from=250n to=300n
meas tran iddd avg i(vvddd) from=250n to=300n
let iua = -1e6 * (idd + iddd)
echo "idd_ua = $&iua"
.endc
.end
