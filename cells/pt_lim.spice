.subckt pt_lim vdd vss vddd vssd if1p if1n lim1p lim1n lim2p lim2n rxd en ib

* bias
* the diode and the tails return to vt, which floats with en low: pt_bias's leakage into ib is not copied
XEN vt en vss vss sg13_lv_nmos w=40u l=0.13u ng=8            ; 3 ohm: 1 mV at 310 uA
XD0 ib ib vt vss sg13_lv_nmos w=2u l=0.5u                    ; 10 uA diode, the unit of every tail
XT1 t1 ib vt vss sg13_lv_nmos w=18u l=0.5u ng=2              ; 90 uA: stage 1; L 0.5 for a low Vdsat at 0.45 V in
XT2 t2 ib vt vss sg13_lv_nmos w=16u l=0.5u ng=2              ; 80 uA: stage 2
XT3 t3 ib vt vss sg13_lv_nmos w=16u l=0.5u ng=2              ; 80 uA: stage 3
XT4 t4 ib vt vss sg13_lv_nmos w=12u l=0.5u ng=2              ; 60 uA: converter

* stage 1
XA1 lim1n if1p t1 vss sg13_lv_nmos w=16u l=0.15u ng=4        ; W/L 107: tail above 0.1 V at 0.45 V in, slow_cold
XB1 lim1p if1n t1 vss sg13_lv_nmos w=16u l=0.15u ng=4
XRA1 vdd lim1n vss rppd w=0.5u l=17u b=0                     ; 8.9 kohm: 0.40 V drop at 45 uA, 0.56 V at slow_hot
XRB1 vdd lim1p vss rppd w=0.5u l=17u b=0

* stage 2
XA2 lim2n lim1p t2 vss sg13_lv_nmos w=12u l=0.13u ng=2          ; W/L 61 for gm/Id
XB2 lim2p lim1n t2 vss sg13_lv_nmos w=12u l=0.13u ng=2
XRA2 vdd lim2n vss rppd w=0.5u l=19u b=0                     ; 10 kohm: 0.40 V drop at 40 uA
XRB2 vdd lim2p vss rppd w=0.5u l=19u b=0

* stage 3, first outside the servo loop
XA3 l3n lim2p t3 vss sg13_lv_nmos w=12u l=0.13u ng=2           ; 1.6 um2: 4.4 mV sigma, 0.16 mV at if1
XB3 l3p lim2n t3 vss sg13_lv_nmos w=12u l=0.13u ng=2
XRA3 vdd l3n vss rppd w=0.5u l=19u b=0                       ; 10 kohm
XRB3 vdd l3p vss rppd w=0.5u l=19u b=0

* converter to one side
XA4 cd l3n t4 vss sg13_lv_nmos w=3u l=0.15u
XB4 cv l3p t4 vss sg13_lv_nmos w=3u l=0.15u
XP4 cd cd vdd vdd sg13_lv_pmos w=4u l=0.2u                   ; mirror diode, pole near 1 GHz at 30 uA
XQ4 cv cd vdd vdd sg13_lv_pmos w=4u l=0.2u
XRX cv cd vss rppd w=0.5u l=173u b=0                        ; 90 kohm across the mirror: sets cv's pole, no dc offset


* output inverter on vddd and vssd
XNO rxd cv vssd vssd sg13_lv_nmos w=0.6u l=0.13u             ; 50 fF in 0.3 ns; small for cv's pole
XPO rxd cv vddd vddd sg13_lv_pmos w=1.5u l=0.13u
Cw1 lim1p vss 2f                                             ; wire load
Cw2 lim1n vss 2f                                             ; wire load
Cw3 lim2p vss 2f                                             ; wire load
Cw4 lim2n vss 2f                                             ; wire load
Cw5 l3p vss 2f                                               ; wire load
Cw6 l3n vss 2f                                               ; wire load
Cw7 cv vss 2f                                                ; wire load
.ends pt_lim
