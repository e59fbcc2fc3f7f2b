.subckt pt_servo vdd vss lim1p lim1n lim2p lim2n srvp srvn fast en ib

* bias
XD0 ib ib vss vss sg13_lv_nmos w=8u l=1u                     ; 10 uA diode, W/L 8
XRF ib tb vss rhigh w=0.5u l=368u b=0                         ; 1 Mohm: with XCF, 40 kHz on the tail's gate (bias noise)
XCF tb vss cap_cmim w=52u l=52u                               ; 4 pF
XBP ib fast tb vss sg13_lv_nmos w=1u l=0.13u                 ; filter bypassed while fast, so tb is up at wake

* output pair: 50 uA steered between srvp and srvn
XT0 to tb vss vss sg13_lv_nmos w=40u l=1u ng=4               ; 50 uA, 5 x XD0
XON srvn vc son vss sg13_lv_nmos w=8u l=0.5u ng=2             ; vc up: more from srvn
XOP srvp d sop vss sg13_lv_nmos w=8u l=0.5u ng=2
XRON son to vss rppd w=1u l=11.5u b=0                         ; 3 kohm: 0.2 mS, 1.4 pA/rtHz a side
XROP sop to vss rppd w=1u l=11.5u b=0

* integrator: both pairs into one pmos mirror; c from vc to d
XMD d g vdd vdd sg13_lv_pmos w=8u l=2u                       ; mirror diode, drain held off its gate by XRL
XRL d g vss rppd w=0.5u l=13.5u b=0                           ; 7 kohm: d 0.15 V above g at 21 uA (fast), so the output pair has headroom
XMO vc g vdd vdd sg13_lv_pmos w=8u l=2u                       ; equal to XMD at vc = d: no systematic offset
XRH vc h vss rppd w=0.5u l=13.5u b=0                          ; 7 kohm, XRL's twin: both pairs' drains sit alike (DIBL)
XCI vc d cap_cmim w=67u l=67u                                 ; 6.9 pF

* slow pair on lim2: 200 kHz
XTS ts ib vss vss sg13_lv_nmos w=0.15u l=8.4u                 ; about 20 nA (W/L 1/450 of XD0's)
XS1 g lim2p ts vss sg13_lv_nmos w=2u l=2u                     ; weak inversion; 4 um2 for 2.8 mV sigma, 0.1 mV at if1
XS2 h lim2n ts vss sg13_lv_nmos w=2u l=2u

* fast pair on lim1: degenerated, linear over lim1's swing
XF1 g lim1p f1 vss sg13_lv_nmos w=8u l=0.5u
XF2 h lim1n f2 vss sg13_lv_nmos w=8u l=0.5u
XRF1 f1 fs vss rppd w=0.5u l=40u b=0                          ; 21 kohm: 42 uS, about 8 MHz with 15 kohm at the core
XRF2 f2 fs vss rppd w=0.5u l=40u b=0
XTF fs gt vss vss sg13_lv_nmos w=4u l=0.13u                  ; tail switch; as gt falls it starves the pair: the taper
XRT fast gt vss rhigh w=0.5u l=49u b=0                        ; 133 kohm
XCT gt vss cap_cmim w=14u l=14u                               ; 0.3 pF: 40 ns

* power-down: state to zero
XRS vc en d vdd sg13_lv_pmos w=1u l=0.13u
Cw1 vc vss 2f                                                 ; wire load
Cw2 d vss 2f                                                  ; wire load
Cw3 g vss 2f                                                  ; wire load
.ends pt_servo
