* Bench-local RF chain shared by the RF benches (s11, lna_stab, lna_nf, phs_trim): pt_bias, pt_lna,
* pt_phs and pt_core wired as in pt_rx, the tank nodes read as xdut.a, xdut.rf and xdut.lo. The limiter and the
* servo are left out (no RF role); their bias outputs end in 40 kohm (0.4 V at 10 uA, inside the
* 0.3..0.8 V the pt_bias outputs are specified into) and srv is left to pt_core's own TIA feedback.
.subckt rf_chain VDD VSS RFIN EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xbias VDD VSS EN ib_lna ib_core ib_lim ib_srv pt_bias
Rldlim ib_lim VSS 40k
Rldsrv ib_srv VSS 40k
Xlna VDD VSS RFIN a EN RANGE ib_lna pt_lna
Xphs VDD VSS a rf lo vrf vlo TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pt_phs
Xcore VDD VSS rf lo vrf vlo srv if1 ifr EN ib_core pt_core
.ends rf_chain
