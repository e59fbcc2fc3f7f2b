* the chain for CW runs: en high, range lp, the servo held at its RF-off state; the deck adds the
* RF source from node rfb to rfa
.include cells/pt_rx.spice
.include benches/supply.inc
.include benches/lna_nodeset.inc
.option method=trap reltol=1e-4
.param amp = {sqrt(8 * 50 * 10 ** ((pin - 30) / 10))}
Xdut VDD VDDD VSS VSSA VSSD RFIN EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RXD pt_rx
Vrfac rfa 0 dc 0 ac 1
Rsrc rfb RFIN 50
Ven EN 0 dc {vdd}
Vrange RANGE 0 dc 0
Vt4 TRIM4 0 dc 0
Vt3 TRIM3 0 dc 0
Vt2 TRIM2 0 dc 0
Vt1 TRIM1 0 dc 0
Vt0 TRIM0 0 dc 0
Crxd RXD VSSD 50f
* servo held: benches/servo_hold.inc ties its state to the operating point's through 1 ohm
* (a large capacitor across it instead cost trap 4 to 9 Newton iterations a time point)
Rhold xdut.xsrv.vc hold 1e12
Vhold hold xdut.xsrv.vr dc 0
