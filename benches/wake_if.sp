PairedTank wake_if: the IF chain's wake from power-down, RF off, full top cell pt_rx
* Figures (plan: "Signal and wake budgets"; design review R1), printed by benches/post/wake_if.py:
*   if1_ifr_mv_at_200ns, _at_300ns, _at_400ns   if1 - ifr, mean over 10 ns centred on the time, in mV
*   settle_if_us   the last time abs(if1 - ifr) leaves 0.5 mV (0.2 half step of the ~5 mV FSK step), in us
*   fast_us        the time pt_oneshot's fast output falls through VDD/2, in us
* pt_rx as it is, RFIN on a 50 ohm resistor to ground (RF off), EN rising at t = 0 from power-down,
* RANGE low, TRIM = 15, RXD into 50 fF. 1 us transient, maximum step 50 ps (no RF: the 24 GHz tanks are
* not excited, so the step need not resolve them). The servo's ability to clear a large offset is in
* benches/wake_if_inj.sp (the same chain with +-30 uA injected into srv).
.include benches/supply.inc
.include cells/pt_rx.spice
Xrx VDD VDDD VSS VSSD RFIN EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RXD pt_rx
Rrf RFIN 0 50
Ven EN 0 pwl(0 0 0.1n {vdd})
Vrange RANGE 0 dc 0
Vt4 TRIM4 0 dc 0
Vt3 TRIM3 0 dc {vdd}
Vt2 TRIM2 0 dc {vdd}
Vt1 TRIM1 0 dc {vdd}
Vt0 TRIM0 0 dc {vdd}
Crxd RXD VSSD 50f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xrx.if1) v(xrx.ifr) v(xrx.fast) v(vdd_src) v(xrx.srv)
tran 1n 1u 0 50p
let err = (v(xrx.if1) - v(xrx.ifr)) * 1e3
let fst = v(xrx.fast) / v(vdd_src)
wrdata wake_nom.dat err fst
.endc
.end
