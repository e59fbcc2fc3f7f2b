* pt_lna: 24 GHz LNA - npn13G2 inductively degenerated common emitter, collector to the tank1 node a.
* Ports: vdd (in, supply 1.08..1.32 V), vss (ground), rfin (in, 50 ohm RF, DC-blocked inside),
*   a (out, collector; its DC path is the tank1 coil in pt_phs from vdd), en (in, CMOS, low = power-down),
*   range (in, CMOS, 0 = lp, 1 = hg: bias doubled), ib (in, 10 uA sourced by pt_bias, sunk here).
* Budget: collector 2.5 mA lp / 5.0 mA hg plus 0.07 mA of bias loop; S11 <= -8 dB lp, -10 dB hg
*   over 23.6..24.4 GHz; gain RFIN pin to a >= 24 dB lp, >= 27 dB hg; mu >= 1.05 0.1..100 GHz with tank1
*   as load; NF <= 5 dB. en low: every current path off, bias nodes to rails (leakage only).
.subckt pt_lna vdd vss rfin a en range ib
* --- logic: enb = not en, rngb = not range (CMOS inverters, zero static current)
XEI1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; enable inverter, minimum logic size
XEI2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; enable inverter, PMOS 2x for balanced edges
XRI1 rngb range vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; range inverter, minimum logic size
XRI2 rngb range vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; range inverter
* --- bias: a loop sets the collector current: the main npn's emitter DC voltage (on REM, 10 ohm) is
*     held equal to Vref = 10 uA * RREF (26 mV lp, 52 mV hg), so Ic = 10 uA * RREF / REM = 2.5 / 5.0 mA
*     from a resistor ratio alone (no Vbe term, no reference npn). The output stage's PMOS load pulls
*     the base line vb to within ~50 mV of vdd, which the slow_cold corner needs (Vbe ~1.0 V at 1.08 V):
*     an area-ratio mirror fed by a PMOS source had no headroom there (NOTES.md).
XD0 ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1                 ; ib diode, 10 uA at ~0.55 V; L 1 um for matching
XN1 pd ib vss vss sg13_lv_nmos w=2u l=1u ng=1                 ; 1:1 copy, 10 uA into the PMOS diode
XP0 pd pd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2               ; PMOS diode at 10 uA, W/L 8
XPR vref pd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2             ; 10 uA into RREF: the loop's reference
XRR1 vref vr1 vss rppd w=2u l=20.9u b=0                        ; RREF upper part 2.73 kohm, shorted by XSR in lp (hg total 5.2 k: 5.0 mA)
XRR2 vr1 vss vss rppd w=2u l=19.1u b=0                         ; RREF lower part 2.5 kohm (lp total 2.6 k with the switch: 2.5 mA)
XSR vref rngb vr1 vss sg13_lv_nmos w=8u l=0.13u ng=2           ; lp: shorts the upper part (~85 ohm at 26 mV source)
XPT tl pd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2               ; error-amplifier tail, 10 uA
XA1 md es tl vdd sg13_lv_pmos w=1u l=1u ng=1                  ; input on the sensed emitter (diode side: e up -> ao up)
XA2 ao vref tl vdd sg13_lv_pmos w=1u l=1u ng=1                ; input on Vref
XM3 md md vss vss sg13_lv_nmos w=2u l=1u ng=1                 ; mirror load diode
XM4 ao md vss vss sg13_lv_nmos w=2u l=1u ng=1                 ; mirror load, output ao
XRES e3 es vss rppd w=0.5u l=38u b=0                          ; 20 kohm: keeps RF off the amplifier input
XNO vb ao vss vss sg13_lv_nmos w=12u l=1u ng=6               ; output stage on ao (ao up -> vb down): 6 x XM4 at 6 x its current, no systematic offset
XPL vb pd vdd vdd sg13_lv_pmos w=24u l=1u ng=6                ; 30 uA load of vb; Vov ~0.1 V, so vb reaches ~vdd - 0.05 V (slow_cold)
XCC vb ao cap_cmim w=18.3u l=18.3u                             ; 0.5 pF Miller compensation (GBW ~20 MHz with gm 70 uS)
XCVB vb vss cap_cmim w=14.1u l=14.1u                           ; 0.3 pF: vb quiet at RF (with XCC ~8 ohm at 24 GHz)
* start-up: with no collector current the loop drives vb up through XPL (e3 < vref -> ao low): no zero state
XEN1 vb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1             ; en low: base line to vss
XEN2 ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; en low: ib node to vss
XEP1 pd en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              ; en low: PMOS mirror gate to vdd
XEN3 ao enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; en low: ao to vss (a high ao fed XA2 -> XA1 -> XM3: 28 uA in power-down)
* --- signal path
XCIN rfin bi cap_cmim w=25.8u l=25.8u                          ; 1 pF DC block (6.6 ohm at 24 GHz, part of the input series resonance)
LB bi bl 650p                                                  ; Lb 650 pH: with the emitter path resonates Cpi + Miller at 24 GHz; S11 -17 lp / -10.4 hg
RLB bl b 6.535                                                  ; Lb series R, Q 15 at 24 GHz
XRBM vb b vss rppd w=0.5u l=3.6u b=0                           ; 2 kohm base feed: 20x the base node's ~100 ohm (RF isolation)
XQ1 a b e vss npn13G2 Nx=2                                     ; Nx 2: Cmu 3.6 fF keeps the Miller loss low enough for 24 dB
*                                                                 without a cascode; fT ~320 GHz at 2.5 and 5 mA (flat: S11 holds in both ranges)
LE e e2 5p                                                     ; Le 5 pH: the 50 pH paddle (bench VSS) is most of the degeneration
RLE e2 e3 0.050                                                ; Le series R, Q 15 at 24 GHz
XCE e3 vss cap_cmim w=36.5u l=36.5u                            ; 2 pF RF bypass of REM: -3.3 ohm at 24 GHz, trims the paddle's +7.5 ohm
XREM e3 vss vss rppd w=40u l=1.40u b=0                         ; REM 10 ohm: 25 mV at 2.5 mA, the loop's current sense; LF gain loss
* shunt feedback: without it the tank load turns the Cmu feedback into a negative input resistance
* (S11 > 0 dB near the tank1 resonance, NOTES.md). lp: 4.5 k || 18 k = 3.6 kohm; hg: 4.5 kohm alone,
* so hg keeps more of its doubled gm (typ: 24.4 dB lp, 28.3 dB hg) while Re(Zin) stays above about
* -36 ohm below the band (6 kohm gave -45 ohm at 21 GHz: too close to the 50 ohm source).
XCF fb b cap_cmim w=11.5u l=11.5u                              ; 200 fF DC block of the feedback (33 ohm at 24 GHz, << Rf)
XRF1 a fb vss rppd w=0.5u l=8.52u b=0                          ; 4.5 kohm collector to base, both ranges
XRF2 a fb2 vss rppd w=0.5u l=33.13u b=0                        ; 17.3 kohm, in parallel in lp only (+0.7 kohm switch)
XSF fb2 range fb vdd sg13_lv_pmos w=2u l=0.13u ng=1            ; lp switch: PMOS, as both ends sit at V(a) ~1.1 V;
*                                                                 ~0.7 kohm on, ~1 fF off (6 kohm at 24 GHz, in series with 17 k)
.ends pt_lna
