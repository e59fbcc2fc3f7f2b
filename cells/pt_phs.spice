.subckt pt_phs vdd vss a rf lop lon vrf vlo trim4 trim3 trim2 trim1 trim0

* tank1, the LNA's load
XRLF vdd t1 vss rppd w=20u l=0.88u b=0                    ; 15 ohm below 3 GHz: loss at port 2 for mu (75 mV at 5 mA)
XCT1 t1 vss cap_cmim w=51.59u l=51.59u                    ; 4 pF: the coil's cold end is RF ground
L1 t1 a1 236p                                             ; tank1 coil: 24 GHz with the LNA, rf, Ck and bank1 at mid code
R1 a1 a 2.372                                             ; Q 15
XC1 a vss cap_cmim w=1.14u l=1.14u                        ; 2.1 fF fixed, the smallest MIM: tank1 sits 1 % above lop so am_a and am_lo share the tilt

* rf, a DC-blocked copy of a
XCDC a rf cap_cmim w=14.09u l=14.09u                      ; 300 fF: 6x the two lower gates, rf = 0.87 a
LRF vrf rfl 10n                                           ; choke: rf follows vrf at baseband
RLRF rfl rf 100.5                                         ; Q 15

* tank2, differential, centre-tapped
XCK a lop cap_cmim w=3.78u l=3.78u                        ; Ck 22 fF: abs(lop/rf) 1.7; more Ck steps lop up but costs rf and gain
L2A lop l2a 349p                                          ; half coil; with K 0.7, 24 GHz on 23 fF gates, Ck/2 and bank2
R2A l2a ct 3.509                                          ; Q 15
R2B ct l2b 3.509                                          ; Q 15
L2B l2b lon 349p                                          ; the other half, wound on
K2 L2A L2B 0.7                                            ; centre-tapped coil's coupling
* ct is not vlo: its capacitor resonates out the common-mode inductance L (1 - K) at 24 GHz,
* so the single-ended drive through Ck still leaves lon the mirror of lop
XCCT ct vss cap_cmim w=23.04u l=23.04u                    ; 800 fF: 2 / (w^2 L (1 - K))
XRFD vlo ct vss rppd w=0.5u l=9.58u b=0                   ; 5 kohm feed of vlo to the centre tap
XC2D lop lon cap_cmim w=1.77u l=1.77u                      ; 5 fF fixed across tank2: its centring handle
XRD lop lon vss rppd w=0.5u l=8.6u b=0                    ; 4.5 kohm across tank2: loaded Q 10, 9.5 deg at 200 MHz

* bank1 on a, single-ended: bit i = 2^i units of 4.14 fF behind a switch to vss
XB1C0 a x10 cap_cmim w=1.67u l=1.67u                      ; 4.43 fF
XB1S0 x10 trim0 vss vss sg13_lv_nmos w=6.53u l=0.13u ng=3  ; on-Q 15, step 1.5 fF: tracks bank2
XB1C1 a x11 cap_cmim w=2.38u l=2.38u                      ; 8.87 fF
XB1S1 x11 trim1 vss vss sg13_lv_nmos w=13.07u l=0.13u ng=6
XB1C2 a x12 cap_cmim w=3.39u l=3.39u                      ; 17.7 fF
XB1S2 x12 trim2 vss vss sg13_lv_nmos w=26.13u l=0.13u ng=12
XB1C3 a x13 cap_cmim w=4.81u l=4.81u                      ; 35.5 fF
XB1S3 x13 trim3 vss vss sg13_lv_nmos w=52.26u l=0.13u ng=24
XB1C4 a x14 cap_cmim w=6.82u l=6.82u                      ; 70.9 fF
XB1S4 x14 trim4 vss vss sg13_lv_nmos w=104.53u l=0.13u ng=48

* bank2 across lop and lon: one floating switch a bit, 0.345 fF differential an LSB (105 MHz)
* the steps are switch-limited: a switch of about 1 um a fF leaves a third of the capacitor when off
XB2P0 lop xp0 cap_cmim w=1.14u l=1.14u                    ; 2.13 fF, the smallest MIM
XB2N0 lon xn0 cap_cmim w=1.14u l=1.14u
XB2S0 xp0 trim0 xn0 vss sg13_lv_nmos w=5.20u l=0.13u ng=3    ; wide: its off capacitance cuts the step to 0.34 fF
XB2P1 lop xp1 cap_cmim w=1.35u l=1.35u                    ; 2.97 fF
XB2N1 lon xn1 cap_cmim w=1.35u l=1.35u
XB2S1 xp1 trim1 xn1 vss sg13_lv_nmos w=2.84u l=0.13u ng=1 ; on-Q 20
XB2P2 lop xp2 cap_cmim w=1.82u l=1.82u                    ; 5.25 fF
XB2N2 lon xn2 cap_cmim w=1.82u l=1.82u
XB2S2 xp2 trim2 xn2 vss sg13_lv_nmos w=5.25u l=0.13u ng=2
XB2P3 lop xp3 cap_cmim w=2.48u l=2.48u                    ; 9.64 fF
XB2N3 lon xn3 cap_cmim w=2.48u l=2.48u
XB2S3 xp3 trim3 xn3 vss sg13_lv_nmos w=9.64u l=0.13u ng=4
XB2P4 lop xp4 cap_cmim w=3.43u l=3.43u                    ; 18.2 fF
XB2N4 lon xn4 cap_cmim w=3.43u l=3.43u
XB2S4 xp4 trim4 xn4 vss sg13_lv_nmos w=18.18u l=0.13u ng=8

* bank2 switch bias: 50 kohm each side to vss (longer rhigh adds capacitance and narrows the range)
XRB0P xp0 vss vss rhigh w=0.5u l=15.3u b=0
XRB0N xn0 vss vss rhigh w=0.5u l=15.3u b=0
XRB1P xp1 vss vss rhigh w=0.5u l=15.3u b=0
XRB1N xn1 vss vss rhigh w=0.5u l=15.3u b=0
XRB2P xp2 vss vss rhigh w=0.5u l=15.3u b=0
XRB2N xn2 vss vss rhigh w=0.5u l=15.3u b=0
XRB3P xp3 vss vss rhigh w=0.5u l=15.3u b=0
XRB3N xn3 vss vss rhigh w=0.5u l=15.3u b=0
XRB4P xp4 vss vss rhigh w=0.5u l=15.3u b=0
XRB4N xn4 vss vss rhigh w=0.5u l=15.3u b=0

* wire loads
CWRF rf vss 4f                                            ; wire load
CWP lop vss 3f                                            ; wire load
CWN lon vss 3f                                            ; wire load
CWCT ct vss 2f                                            ; wire load
.ends pt_phs
