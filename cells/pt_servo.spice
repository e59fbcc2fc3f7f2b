.subckt pt_servo vdd vss lim1p lim1n lim2p lim2n srvp srvn fast en ib

* bias
XD0 ib ib vss vss sg13_lv_nmos w=8u l=1u                     ; 10 uA diode, W/L 8
XRV1 en vr vss rppd w=0.5u l=55u b=0                         ; 28.8 kohm: vr at 0.52 en, 20 uA from en, none with en low
XRV2 vr vss vss rppd w=0.5u l=60u b=0                        ; 31.2 kohm
XCR vr vss cap_cmim w=26u l=26u                              ; 1 pF: with the divider's 15 kohm, 15 ns

* output pair: 50 uA steered between srvp and srvn
* the dividers below return to the tail node to, so with en low (lim at vdd, tail off) no current flows
XT0 to ib vss vss sg13_lv_nmos w=46u l=1u ng=4               ; 57 uA, 5.7 x XD0: 50 uA for the pair, 5 uA for the dividers
XON srvn vc son vss sg13_lv_nmos w=8u l=0.5u ng=2             ; vc up: more from srvn
XOP srvp vr sop vss sg13_lv_nmos w=8u l=0.5u ng=2
XRON son to vss rppd w=1u l=11.5u b=0                         ; 3 kohm: 0.2 mS, 1.2 pA/rtHz a side differential
XROP sop to vss rppd w=1u l=11.5u b=0

* integrator: c from vc to vr, a pmos mirror for each pair
XCI vc vr cap_cmim w=36u l=36u                                ; 2 pF
* both mirrors are fed from en, so with en low nothing flows through the pairs into vc
XMDS gs gs en vdd sg13_lv_pmos w=0.166u l=5u                 ; small: gs settles in the fast phase; 11 % over xmos for vc 0.2 V below gs (dibl)
XMOS vc gs en vdd sg13_lv_pmos w=0.15u l=5u
XMDF gf gf en vdd sg13_lv_pmos w=1.5u l=1u                   ; Vsg 0.58 V at 3 uA puts gf by vr (dibl)
XMOF vc gf en vdd sg13_lv_pmos w=1.5u l=1u
* after the taper xpu lifts gf to en, so xmof stops in ns (a diode alone lets it leak nA for us)
XPU gf gt en vdd sg13_lv_pmos w=0.15u l=10u                  ; weak: 0.3 uA with gt low, nA with gt at 0.6 vdd
* with en low lim2 sits at vdd, so s2n turns xrs on and the state goes to zero; in use s2n is below vr
XRS vc s2n vr vss sg13_lv_nmos w=0.15u l=1u                  ; shorts c in power-down only

* slow pair on lim2, shifted down to 0.45 of it so that vc stays above its sources and the linear range is wider
XA2P lim2p s2p vss rppd w=0.5u l=211u b=0                      ; 110 kohm; rppd, as rhigh matches to 5 % only
XB2P s2p to vss rppd w=0.5u l=173u b=0                        ; 90 kohm
XA2N lim2n s2n vss rppd w=0.5u l=211u b=0
XB2N s2n to vss rppd w=0.5u l=173u b=0
XTS ts ib vss vss sg13_lv_nmos w=0.15u l=100u                 ; about 2 nA: 200 kHz
XS1 gs s2p ts vss sg13_lv_nmos w=4u l=4u                      ; weak inversion; 16 um2: 1.4 mV sigma, 3 mV at lim2
XS2 vc s2n ts vss sg13_lv_nmos w=4u l=4u

* fast pair on lim1, shifted down to 0.7 of it: off in the slow phase, degenerated, linear over lim1's swing
XA1P lim1p s1p vss rhigh w=0.5u l=22u b=0                      ; 60 kohm
XB1P s1p to vss rhigh w=0.5u l=51.5u b=0                      ; 140 kohm
XA1N lim1n s1n vss rhigh w=0.5u l=22u b=0
XB1N s1n to vss rhigh w=0.5u l=51.5u b=0
XF1 gf s1p f1 vss sg13_lv_nmos w=8u l=2u                      ; 3 uA a side; L 2 um for the fast phase's dc gain
XF2 vc s1n f2 vss sg13_lv_nmos w=8u l=2u
XRF1 f1 fs vss rhigh w=0.5u l=24u b=0                         ; 65 kohm: 9 uS at lim1 with 2 pF, 7 MHz with 15 kohm at the core
XRF2 f2 fs vss rhigh w=0.5u l=24u b=0
XTF fs gt vss vss sg13_lv_nmos w=1u l=1u                     ; tail switch; as gt falls it starves the pair: the taper
XRU en fs vss rhigh w=0.5u l=1470u b=0                        ; 4 Mohm: once xtf lets go, fs rises to en and both sides go off alike
XRT1 fast gt vss rhigh w=0.5u l=73.5u b=0                     ; 200 kohm
XRT2 gt vss vss rhigh w=0.5u l=110u b=0                       ; 300 kohm: gt at 0.6 vdd while fast
XCT gt vss cap_cmim w=16u l=16u                               ; 0.4 pF: 48 ns
Cw1 vc vss 2f                                                 ; wire load
Cw2 vr vss 2f                                                 ; wire load
Cw3 gf vss 2f                                                 ; wire load
Cw4 gs vss 2f                                                 ; wire load
.ends pt_servo
