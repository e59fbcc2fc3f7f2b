* pt_lim: IF limiter - five resistively loaded NMOS differential stages (if1 against ifr), a mirror-load
* converter to one side, and a CMOS inverter on VDDD/VSSD that drives RXD (1 when if1 > ifr).
* Ports: vdd, vss (supply 1.08..1.32 V, ground); vddd, vssd (supply and ground of the output inverter alone);
*   if1 in (IF stage-1 output, ~0.7 V DC); ifr in (quiet replica of if1's DC, the reference);
*   lim1p, lim1n out (first-stage outputs, to pt_servo's fast phase; lim1p rises with if1);
*   lim2p, lim2n out (second-stage outputs, CM ~vdd-0.35 V, to pt_servo; lim2p rises with if1);
*   rxd out (CMOS on vddd, 1 = if1 above ifr, drives 50 fF); en in (CMOS, low = off, RXD low);
*   ib in (10 uA sourced by pt_bias, sunk in the NMOS diode XD0).
* Budget: 0.4 mA on vdd (5 x 55 uA stages + 30 uA converter + 10 uA ib = 0.355 mA); >= 54 dB and
*   >= 150 MHz from if1-ifr to stage 5 (benches/lim.sp: 62.3 dB, 174 MHz at typ); RXD edges <= 2 ns
*   into 50 fF (0.3 ns); en low: every tail off, diode node to vss, RXD low (27 nA).
* Stage gain ~4.4 (gm ~0.35 mS at 27.5 uA a side, 12.7 kOhm loads, 0.35 V drop); poles near 0.4 GHz each,
*   so five stages keep > 150 MHz and if1-to-RXD latency is ~1.4 ns. Stage 3 is large (offset / A1A2 at if1).
.subckt pt_lim vdd vss vddd vssd if1 ifr lim1p lim1n lim2p lim2n rxd en ib
* --- enable
XEI1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; enable inverter, static current 0
XEI2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XEN1 ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; en low: bias diode (every tail gate) to vss
XEP1 cv en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; en low: converter output to vdd, so RXD is low
* --- bias: ib 10 uA in an NMOS diode; tails are 5.5x (55 uA) and 3x (30 uA) copies
XD0 ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1                ; 10 uA diode, ~0.55 V; L 1 um for matching
XT1 t1 ib vss vss sg13_lv_nmos w=11u l=1u ng=2               ; 55 uA tail, stage 1 (5.5 x XD0)
XT2 t2 ib vss vss sg13_lv_nmos w=11u l=1u ng=2               ; 55 uA tail, stage 2
XT3 t3 ib vss vss sg13_lv_nmos w=11u l=1u ng=2               ; 55 uA tail, stage 3
XT4 t4 ib vss vss sg13_lv_nmos w=11u l=1u ng=2               ; 55 uA tail, stage 4
XT5 t5 ib vss vss sg13_lv_nmos w=11u l=1u ng=2               ; 55 uA tail, stage 5
XT6 t6 ib vss vss sg13_lv_nmos w=6u l=1u ng=1                ; 30 uA tail, converter
* --- stage 1: if1 vs ifr (input CM ~0.7 V: W/L 40 keeps Vgs ~0.4 V and the tail above 0.25 V)
XA1 lim1n if1 t1 vss sg13_lv_nmos w=6u l=0.15u ng=2            ; 27.5 uA a side, gm ~0.35 mS; offset inside the servo loop
XB1 lim1p ifr t1 vss sg13_lv_nmos w=6u l=0.15u ng=2
XRA1 vdd lim1n vss rppd w=0.5u l=24u b=0                        ; 12.7 kOhm: gain ~4.4, drop 0.35 V
XRB1 vdd lim1p vss rppd w=0.5u l=24u b=0
* --- stage 2 (outputs lim2p/lim2n go to the servo)
XA2 lim2n lim1p t2 vss sg13_lv_nmos w=6u l=0.15u ng=2          ; as stage 1; offset inside the servo loop
XB2 lim2p lim1n t2 vss sg13_lv_nmos w=6u l=0.15u ng=2
XRA2 vdd lim2n vss rppd w=0.5u l=24u b=0                      ; 12.7 kOhm
XRB2 vdd lim2p vss rppd w=0.5u l=24u b=0
* --- stage 3: first stage outside the loop; 2.8 um2 pairs: sigma(dVt) 3.3 mV / (A1 A2 ~19) ~ 0.17 mV at if1
XA3 l3n lim2p t3 vss sg13_lv_nmos w=8u l=0.35u ng=2
XB3 l3p lim2n t3 vss sg13_lv_nmos w=8u l=0.35u ng=2
XRA3 vdd l3n vss rppd w=0.5u l=24u b=0                        ; 12.7 kOhm
XRB3 vdd l3p vss rppd w=0.5u l=24u b=0
* --- stage 4
XA4 l4n l3p t4 vss sg13_lv_nmos w=6u l=0.15u ng=2            ; offset / (A1 A2 A3) negligible
XB4 l4p l3n t4 vss sg13_lv_nmos w=6u l=0.15u ng=2
XRA4 vdd l4n vss rppd w=0.5u l=24u b=0                        ; 12.7 kOhm
XRB4 vdd l4p vss rppd w=0.5u l=24u b=0
* --- stage 5
XA5 l5n l4p t5 vss sg13_lv_nmos w=6u l=0.15u ng=2
XB5 l5p l4n t5 vss sg13_lv_nmos w=6u l=0.15u ng=2
XRA5 vdd l5n vss rppd w=0.5u l=24u b=0                        ; 12.7 kOhm
XRB5 vdd l5p vss rppd w=0.5u l=24u b=0
* --- converter: mirror-load pair, one side; inverting, so cv falls when if1 > ifr
XA6 cd l5n t6 vss sg13_lv_nmos w=3u l=0.15u ng=1             ; 15 uA a side
XB6 cv l5p t6 vss sg13_lv_nmos w=3u l=0.15u ng=1
XP6 cd cd vdd vdd sg13_lv_pmos w=3u l=0.15u ng=1             ; mirror diode, pole ~1 GHz at 15 uA
XQ6 cv cd vdd vdd sg13_lv_pmos w=3u l=0.15u ng=1              ; mirror output: cv swings ~0.2 V to vdd
* --- output inverter on vddd/vssd alone (its edges stay off vdd); 50 fF load
XNO rxd cv vssd vssd sg13_lv_nmos w=1u l=0.13u ng=1          ; ~0.3 mA: 50 fF in ~0.2 ns
XPO rxd cv vddd vddd sg13_lv_pmos w=2.5u l=0.13u ng=1        ; PMOS 2.5x for equal edges
.ends pt_lim
