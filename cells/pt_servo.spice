.subckt pt_servo vdd vss lim1p lim1n lim2p lim2n srvp srvn fast en ib

* enable and bias
* every divider returns to ve, which floats with en low: lim sits at vdd then, and nothing flows from it
XEN ve en vss vss sg13_lv_nmos w=8u l=0.13u                     ; 75 ohm, 45 uA: 3 mV
XD0 ib ib vss vss sg13_lv_nmos w=8u l=1u                        ; 10 uA diode, W/L 8

* references
* vr is a diode's gate: it tracks the output pair's vgs, so the tail keeps 0.14 V at 3 sigma at slow_cold
* (0.07 V from 0.54 vdd), and the fast pair's current through xci moves it 5 kohm's worth, not 30
XRV1 vdd vr vss rppd w=1u l=85u b=0                             ; 22 kohm: 24 uA at typ, 17 uA at slow_cold
XRD vr vr ve vss sg13_lv_nmos w=0.5u l=0.5u                     ; W/L 1, L of xop: vr 0.68 to 0.70 V over the corners
XCR vr vss cap_cmim w=36u l=36u                                 ; 2 pF, as xci
* vq sets the fast pair's gates apart from vr, which the integrator's current moves
XRQ1 vdd vq vss rppd w=0.5u l=673u b=0                          ; 350 kohm
XRQ2 vq ve vss rppd w=0.5u l=288u b=0                           ; 150 kohm: vq at 0.44 vdd, with lim1's feed
* in the slow phase fs is up and xqd grounds vq: the fast pair's gates fall to a quarter of lim1, under vc
* at 3 sigma, where at 0.44 vdd xf2 leaked 2 nA into vc from fs (slow_cold), as large as the slow tail
XQD vq fs ve vss sg13_lv_nmos w=0.5u l=0.5u                     ; on only once xtf has let go

* output pair: 50 uA steered between srvp and srvn
XT0 to ib vss vss sg13_lv_nmos w=40u l=1u ng=4                 ; 50 uA
XON srvn vc son vss sg13_lv_nmos w=8u l=0.5u ng=2               ; vc up: more from srvn
XOP srvp vr sop vss sg13_lv_nmos w=8u l=0.5u ng=2
XRON son to vss rppd w=1u l=11.5u b=0                           ; 3 kohm: 1.1 pA/rtHz differential at 10 MHz
XROP sop to vss rppd w=1u l=11.5u b=0

* integrator: c from vc to vr, so vr's noise is common to both gates
XCI vc vr cap_cmim w=36u l=36u                                  ; 2 pF
XRS vc en vr vdd sg13_lv_pmos w=0.5u l=0.13u                    ; en low: vc and vr at vdd, state zero

* slow pair on lim2, at 0.6 of it
XA2P lim2p s2p vss rppd w=0.5u l=154u b=0                       ; 80 kohm
XB2P s2p ve vss rppd w=0.5u l=231u b=0                          ; 120 kohm
XA2N lim2n s2n vss rppd w=0.5u l=154u b=0
XB2N s2n ve vss rppd w=0.5u l=231u b=0
XTS ts ib vss vss sg13_lv_nmos w=0.15u l=48u                    ; about 5 nA: 220 kHz
XS1 gs s2p ts vss sg13_lv_nmos w=1u l=4u                        ; weak inversion; L 4 um against dibl
XS2 vc s2n ts vss sg13_lv_nmos w=1.2u l=4u                      ; 20 % over xs1: its drain sits 0.35 V lower (dibl)
XMDS gs gs vdd vdd sg13_lv_pmos w=1u l=2u                       ; takes the boost's 0.5 uA at 0.15 V overdrive
XMOS vc gs vdd vdd sg13_lv_pmos w=1u l=2u
XKT ve ts cap_cmim w=7.1u l=7.1u                                ; 75 fF: ve's fall at wake takes ts down from vdd

* boost: the slow pair runs at up to 100 times its current from wake until tb recovers from fast's fall,
* so it takes the state from the fast pair's null to its own in the 0.2 us after the fast phase
XTB ts gp tb vss sg13_lv_nmos w=0.5u l=1u
XRB tb vss vss rhigh w=0.5u l=184u b=0                          ; 500 kohm: 0.6 uA at gp 0.72 V
XKF fast tb cap_cmim w=16u l=16u                                ; 0.38 pF: fast's fall takes tb 0.5 V below vss
XKE ve tb cap_cmim w=17.5u l=17.5u                              ; 0.46 pF: ve's fall at wake outweighs fast's rise
XCB tb vss cap_cmim w=5.8u l=5.8u                               ; 50 fF: tb recovers in 0.45 us

* fast pair on lim1, a quarter of it over vq
XA1P lim1p s1p vss rppd w=0.5u l=384u b=0                       ; 200 kohm
XB1P s1p vq vss rppd w=0.5u l=128u b=0                          ; 67 kohm: 50 kohm at the gate
XZ1P lim1p s1p cap_cmim w=2.2u l=2.2u                           ; 8 fF across xa1p, a third of the gate's: the divider stays flat past 100 MHz
XA1N lim1n s1n vss rppd w=0.5u l=384u b=0
XB1N s1n vq vss rppd w=0.5u l=128u b=0
XZ1N lim1n s1n cap_cmim w=2.2u l=2.2u
XF1 gf s1p f1 vss sg13_lv_nmos w=4u l=1u                        ; 7 uA a side at typ
XF2 vc s1n f2 vss sg13_lv_nmos w=4u l=1u
XRF1 f1 fs vss rppd w=0.5u l=23u b=0                            ; 12 kohm: linear over most of lim1's swing
XRF2 f2 fs vss rppd w=0.5u l=23u b=0
XRT fs ft vss rppd w=0.5u l=3.85u b=0                           ; 2 kohm tail
XTF ft gt vss vss sg13_lv_nmos w=2u l=0.5u                      ; tail switch; as gt falls it starves the pair
XRU vdd fs vss rhigh w=0.5u l=73.5u b=0                         ; 200 kohm: lifts fs in 12 ns once xtf lets go
XMDF gf gf vdd vdd sg13_lv_pmos w=1u l=0.5u                     ; small: its gate charge lands in vc as the pair tapers
XMOF vc gf vdd vdd sg13_lv_pmos w=1u l=0.5u
XPU gf gt fs vdd sg13_lv_pmos w=0.5u l=0.5u                     ; sourced from fs: lifts gf only once xtf has let go

* taper: gt and gp at 0.6 fast
XRT1 fast gt vss rhigh w=0.5u l=73.5u b=0                       ; 200 kohm
XRT2 gt vss vss rhigh w=0.5u l=110u b=0                         ; 300 kohm
XCT gt vss cap_cmim w=16u l=16u                                 ; 0.38 pF: 46 ns
XRP1 fast gp vss rhigh w=0.5u l=73.5u b=0                       ; 200 kohm
XRP2 gp vss vss rhigh w=0.5u l=110u b=0                         ; 300 kohm
XCP gp vss cap_cmim w=34u l=34u                                 ; 1.7 pF: 200 ns
Cw1 vc vss 2f                                                   ; wire load
Cw2 vr vss 2f                                                   ; wire load
Cw3 gf vss 2f                                                   ; wire load
Cw4 gs vss 2f                                                   ; wire load
Cw5 fs vss 2f                                                   ; wire load
Cw6 ts vss 2f                                                   ; wire load
Cw7 tb vss 2f                                                   ; wire load
.ends pt_servo
