.subckt pt_phs vdd vss a rf lop lon vrf vlo trim4 trim3 trim2 trim1 trim0

* tank1's coil is the LNA's (pt_lna): its neutralising winding must be wound on it

* rf, a DC-blocked copy of a
XCDC a rf cap_cmim w=14.09u l=14.09u                      ; 300 fF: 6x the core's 47 fF on rf, rf = 0.86 a
LRF vrf rfl 10n                                           ; choke: rf follows vrf at baseband
RLRF rfl rf 100.5                                         ; Q 15

* tank2, differential, centre-tapped
* the core's 200 ohm gate resistors load each side with 1.24 kohm: at a loaded Q of 9 (coil Q 15) tank2 is 500 ohm a side
XCK a lop cap_cmim w=2.53u l=2.53u                        ; Ck 10 fF: lop 0.47 a; 12 fF gave 3 % less rf lop
L2A lop l2a 250p                                          ; half coil; with K 0.7, 24 GHz at mid code on 103 fF a side
R2A l2a ct 2.513                                          ; Q 15
R2B ct l2b 2.513                                          ; Q 15
L2B l2b lon 250p                                          ; the other half, wound on
K2 L2A L2B 0.7                                            ; centre-tapped coil's coupling
* ct is not vlo: its capacitor resonates out the common-mode inductance L (1 - K) at 24 GHz,
* so the single-ended drive through Ck still leaves lon the mirror of lop
XCCT ct vss cap_cmim w=27.91u l=27.91u                    ; 1.17 pF: 2 / (w^2 L (1 - K))
XRFD vlo ct vss rppd w=0.5u l=9.58u b=0                   ; 5 kohm feed of vlo to the centre tap
XC2D lop lon cap_cmim w=3.85u l=3.85u                     ; 22.8 fF fixed across tank2: its centring handle

* bank1 on a, single-ended: bits 1 to 4 in steps of 3.2 fF, behind switches to vss
* tank1's loaded Q is 5, so tracking in steps of two codes keeps abs(a) within 1 % across the codes at typ
XB1C1 a x11 cap_cmim w=1.41u l=1.41u                      ; 3.2 fF
XB1S1 x11 trim1 vss vss sg13_lv_nmos w=2.36u l=0.13u ng=1 ; small switches: their off capacitance is tank1's fixed load
XB1C2 a x12 cap_cmim w=2.01u l=2.01u                      ; 6.4 fF
XB1S2 x12 trim2 vss vss sg13_lv_nmos w=4.72u l=0.13u ng=2
XB1C3 a x13 cap_cmim w=2.87u l=2.87u                      ; 12.8 fF
XB1S3 x13 trim3 vss vss sg13_lv_nmos w=9.43u l=0.13u ng=4
XB1C4 a x14 cap_cmim w=4.08u l=4.08u                      ; 25.6 fF
XB1S4 x14 trim4 vss vss sg13_lv_nmos w=18.9u l=0.13u ng=9

* bank2 across lop and lon: one floating switch a bit, 108 MHz an LSB
* bit 0 is switch-limited: the smallest MIM behind a switch whose off capacitance sets its step
XB2P0 lop xp0 cap_cmim w=1.14u l=1.14u                    ; 2.13 fF, the smallest MIM
XB2N0 lon xn0 cap_cmim w=1.14u l=1.14u
XB2S0 xp0 trim0 xn0 vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ; its off capacitance sets the LSB
XB2P1 lop xp1 cap_cmim w=1.59u l=1.59u                    ; 4.04 fF
XB2N1 lon xn1 cap_cmim w=1.59u l=1.59u
XB2S1 xp1 trim1 xn1 vss sg13_lv_nmos w=4.04u l=0.13u ng=1 ; 1 um a fF from here on
XB2P2 lop xp2 cap_cmim w=2.07u l=2.07u                    ; 6.79 fF
XB2N2 lon xn2 cap_cmim w=2.07u l=2.07u
XB2S2 xp2 trim2 xn2 vss sg13_lv_nmos w=6.79u l=0.13u ng=3
XB2P3 lop xp3 cap_cmim w=2.89u l=2.89u                    ; 12.95 fF
XB2N3 lon xn3 cap_cmim w=2.89u l=2.89u
XB2S3 xp3 trim3 xn3 vss sg13_lv_nmos w=12.95u l=0.13u ng=5
XB2P4 lop xp4 cap_cmim w=4.02u l=4.02u                    ; 24.85 fF
XB2N4 lon xn4 cap_cmim w=4.02u l=4.02u
XB2S4 xp4 trim4 xn4 vss sg13_lv_nmos w=24.85u l=0.13u ng=10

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
