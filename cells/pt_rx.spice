.subckt pt_rx VDD VDDD VSS VSSA VSSD RFIN EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RXD
Xbias VDD VSS EN ib_lna ib_core ib_lim ib_srv pt_bias
Xosh VDD VSS EN fast pt_oneshot
Xlna VDD VSS VSSA RFIN a EN RANGE ib_lna pt_lna
Xphs VDD VSS a rf lop lon vrf vlo TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pt_phs
Xcore VDD VSS rf lop lon vrf vlo srvp srvn if1p if1n fast EN ib_core pt_core
Xlim VDD VSS VDDD VSSD if1p if1n lim1p lim1n lim2p lim2n RXD EN ib_lim pt_lim
Xsrv VDD VSS lim1p lim1n lim2p lim2n srvp srvn fast EN ib_srv pt_servo

* wire loads between blocks, 0.1 fF/um of route
CWB1 ib_lna VSS 30f     ; wire load: bias to LNA, 300 um
CWB2 ib_core VSS 15f    ; wire load: bias to core, 150 um
CWB3 ib_lim VSS 15f     ; wire load: bias to limiter, 150 um
CWB4 ib_srv VSS 15f     ; wire load: bias to servo, 150 um
CWF fast VSS 20f        ; wire load: one-shot to core and servo, 200 um
CWV1 vrf VSS 10f        ; wire load: core to the rf choke, 100 um
CWV2 vlo VSS 10f        ; wire load: core to tank2's centre tap, 100 um
CWI1 if1p VSS 5f        ; wire load: core to limiter, 50 um
CWI2 if1n VSS 5f        ; wire load: core to limiter, 50 um
CWS1 srvp VSS 8f        ; wire load: servo to core, 80 um
CWS2 srvn VSS 8f        ; wire load: servo to core, 80 um
CWL1 lim1p VSS 8f       ; wire load: limiter to servo, 80 um
CWL2 lim1n VSS 8f       ; wire load: limiter to servo, 80 um
CWL3 lim2p VSS 8f       ; wire load: limiter to servo, 80 um
CWL4 lim2n VSS 8f       ; wire load: limiter to servo, 80 um
CWE EN VSS 40f          ; wire load: enable to every block, 400 um
CWR RANGE VSS 20f       ; wire load: pin to LNA, 200 um
CWT4 TRIM4 VSS 20f      ; wire load: pin to phase shifter, 200 um
CWT3 TRIM3 VSS 20f      ; wire load: pin to phase shifter, 200 um
CWT2 TRIM2 VSS 20f      ; wire load: pin to phase shifter, 200 um
CWT1 TRIM1 VSS 20f      ; wire load: pin to phase shifter, 200 um
CWT0 TRIM0 VSS 20f      ; wire load: pin to phase shifter, 200 um
.ends pt_rx
