.subckt pt_core vdd vss rf lop lon vrf vlo srvp srvn if1p if1n fast en ib

* fast inverter
XFI1 fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u
XFI2 vdd fastb vss rhigh w=0.5u l=184u b=0                      ; 500 kohm pull-up: 2.4 uA only while fast, one device less

* bias from ib
XD0 ib ib vss vss sg13_lv_nmos w=16u l=1u ng=4                ; 10 uA from pt_bias; W/L 16 so the tail keeps 0.1 V of Vds
XNM pb ib vss vss sg13_lv_nmos w=32u l=1u ng=8                ; 23 uA into pb
XPD pb pb vdd vdd sg13_lv_pmos w=4u l=1u                      ; 23 uA diode, the PMOS unit
XPR rt pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4                ; 92 uA into the replica
XJA if1p pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4              ; 94 uA, IF stage A
XJB if1n pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4              ; 80 uA, IF stage B
XCT ct ib vss vss sg13_lv_nmos w=64u l=1u ng=16               ; 32 uA common-mode pair tail

* replica stack
XRS rt rd vss rppd w=1u l=3.85u b=0                           ; 1 kohm: vlo 98 mV above vrf, lower FET drain at 0.12 V
XR2 rd rt rm vss sg13_lv_nmos w=3.3u l=0.18u ng=2             ; upper, 1/3.6 of XA2: 0.32 mA a stack
XR1 rm rd vss vss sg13_lv_nmos w=3.3u l=0.18u ng=2            ; lower, 1/3.6 of XA1

* vrf and vlo filters, bypassed while fast
XRFR rd vrf vss rhigh w=0.5u l=1470u b=0                       ; 4 Mohm
XCFR vrf vss cap_cmim w=25.8u l=25.8u                         ; 1 pF: 40 kHz; more slowed the wake at slow_cold
XBR rd fastb vrf vdd sg13_lv_pmos w=8u l=0.13u ng=2            ; bypass
XRFL rt vlo vss rhigh w=0.5u l=1470u b=0                       ; 4 Mohm
XCFL vlo vss cap_cmim w=18.3u l=18.3u                         ; 0.5 pF, with pt_phs's 4 pF: 9 kHz
XBL rt fastb vlo vdd sg13_lv_pmos w=8u l=0.13u ng=2            ; bypass

* signal stacks: A (lop) into srvp, B (lon) into srvn
XA1 ma rf vss vss sg13_lv_nmos w=12u l=0.18u ng=8             ; triode at 0.12 V: K12 6.7 mA/V2 at 24 GHz
XGA lop ga vss rppd w=2u l=1.3u b=0                           ; 200 ohm: lags lo 25 deg into the upper gate, the detector's null back to 90
XA2 srvp ga ma vss sg13_lv_nmos w=12u l=0.18u ng=8            ; 12 um x 0.18 um (stand-in area): balance sigma 6.5 uA, 16 x 0.13 gave 10
XB1 mb rf vss vss sg13_lv_nmos w=12u l=0.18u ng=8
XGB lon gb vss rppd w=2u l=1.3u b=0
XB2 srvn gb mb vss sg13_lv_nmos w=12u l=0.18u ng=8

* matched loads
XLA srvp pg sla vdd sg13_lv_pmos w=64u l=0.5u ng=16           ; 0.33 mA; W/L 128 for headroom at slow_hot
XSLA vdd sla vss rppd w=4u l=4.5u b=0                          ; 300 ohm: the load's noise and mismatch / 1.6
XLB srvn pg slb vdd sg13_lv_pmos w=64u l=0.5u ng=16
XSLB vdd slb vss rppd w=4u l=4.5u b=0

* IF first stages
XIA if1p srvp vss vss sg13_lv_nmos w=4u l=0.5u              ; 92 uA, Vgs 0.54 V: if1 inside 0.45 to 0.70 V
XIB if1n srvn vss vss sg13_lv_nmos w=4u l=0.5u
XFA if1p srvp vss rppd w=0.5u l=19.2u b=0                     ; 10 kohm transimpedance
XFB if1n srvn vss rppd w=0.5u l=19.2u b=0
XKA if1p srvp cap_cmim w=10u l=10u                            ; 0.15 pF: IF pole 47 MHz with XOD
XKB if1n srvn cap_cmim w=10u l=10u
XSA srvp vss cap_cmim w=18u l=18u                             ; 0.5 pF: 24 GHz drain current to ground
XSB srvn vss cap_cmim w=18u l=18u
XOD if1p if1n cap_cmim w=18.3u l=18.3u                        ; 0.5 pF: second pole, ripple 0.26 mV, noise bandwidth -5%

* common-mode loop
XMA1 if1p cmi vss rhigh w=0.5u l=18.4u b=0                    ; 50 kohm: the sense pole near 100 MHz
XMA2 if1n cmi vss rhigh w=0.5u l=18.4u b=0
XMB1 srvp cms vss rhigh w=0.5u l=18.4u b=0
XMB2 srvn cms vss rhigh w=0.5u l=18.4u b=0
XC1 pd cmi c1 vss sg13_lv_nmos w=4u l=1u                      ; if1 low: less into pd; small gate for the sense pole
XE1 c1 ct vss rhigh w=0.5u l=1.1u b=0                           ; 3 kohm: loop gain 13
XC2 cx cms c2 vss sg13_lv_nmos w=4u l=1u
XE2 c2 ct vss rhigh w=0.5u l=1.1u b=0
XRX vdd cx vss rhigh w=0.5u l=7.35u b=0                       ; 20 kohm: cx near pd at balance, yet room for the whole tail
XCD pd pd sd vdd sg13_lv_pmos w=16u l=0.5u ng=4               ; 16 uA, near weak inversion: pd set by XSD
XSD vdd sd vss rhigh w=0.5u l=4.4u b=0                           ; 12 kohm: pd swings 0.2 V beyond pg's level, so pg slews in the fast phase
XRG pd pg vss rhigh w=0.5u l=1470u b=0                         ; 4 Mohm
XCG pg pb cap_cmim w=25.8u l=25.8u                            ; 1 pF, with the loads' 0.6 pF: 25 kHz; on pb, whose fall at wake kicks pg 0.5 V down
XBG pd fast pg vss sg13_lv_nmos w=0.5u l=2u                    ; bypass, 40 kohm: loop 24 MHz, 39 deg while fast

* power-down
XEP pb en vdd vdd sg13_lv_pmos w=1u l=0.13u                     ; mirrors off: they multiplied XNM's leakage to 6 uA at fast_hot
XEG pg en vdd vdd sg13_lv_pmos w=1u l=0.13u                     ; loads off

* wire loads
CW1 srvp vss 5f ; wire load
CW2 srvn vss 5f ; wire load
CW3 if1p vss 5f ; wire load
CW4 if1n vss 5f ; wire load
CW5 pg vss 5f ; wire load
CW6 pb vss 5f ; wire load
CW7 rt vss 2f ; wire load
CW8 rd vss 2f ; wire load
CW9 cmi vss 2f ; wire load
CW10 cms vss 2f ; wire load
CW11 pd vss 2f ; wire load
CW12 ma vss 2f ; wire load
CW13 mb vss 2f ; wire load
CW14 ga vss 2f ; wire load
CW15 gb vss 2f ; wire load
CW16 cx vss 2f ; wire load
.ends pt_core
