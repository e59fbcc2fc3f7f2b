.subckt pt_lna vdd vss vssa rfin a en range ib

* reference: the emitter sense e3 held at a difference of two Vbe, so gm = Ic / VT holds over temperature
* ib only biases the loop: e3 = VT ln(K IA / IB) takes the ratios, not ib's value
XD0 ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1             ; ib diode, 10 uA
XN1 pd ib vss vss sg13_lv_nmos w=2u l=1u ng=1             ; 1:1 copy into the PMOS diode
XP0 pd pd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2           ; PMOS diode, 10 uA

* error amplifier: common base, the emitter sense e3 against QA's Vbe
* no tail and no pair whose bases sit at vss, so nothing conducts from ao when en is low
XPA ga pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4           ; IA 20 uA
XPB ao pd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2           ; IB 10 uA, ao's pull-up: 5 uA settled 7 ns later at slow_hot; IA / IB 2 from unit fingers
XQA ga ga vss vss npn13G2 Nx=1                            ; diode at IA
XQB1 ao ga e3 vss npn13G2 Nx=2                            ; emitter on e3: e3 = VT ln(2 * 2) = 36 mV lp
XQB2 ao ga eb2 vss npn13G2 Nx=6                           ; joins XQB1 in hg: VT ln(8 * 2), twice lp's
XSH eb2 range e3 vss sg13_lv_nmos w=10u l=0.13u ng=2      ; hg switch at e3's level; 100 ohm keeps its drop under 1 mV

* class-AB output stage on the base line
XNO vbd ao vss vss sg13_lv_nmos w=12u l=0.5u ng=6          ; W/L 24 as at L 1 um; L 0.5 um: a quarter of the gate load on ao
XPO vbd ao vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3           ; W/L 12: 0.5 mA pull-up when ao falls; slow_hot hg needs it
XRZ vbd vz vss rppd w=0.5u l=42.3u b=0                    ; 22 kohm zero: settles without ringing
XCC vz ao cap_cmim w=8.11u l=8.11u                        ; 0.1 pF Miller: 0.15 pF settled 7 to 10 ns later at the slow corners
XCVB vbd vss cap_cmim w=14.09u l=14.09u                   ; 0.3 pF: the loop's output node
* vb is the base line on VSSA; RISO keeps the VSS bounce of the output stage's drains off it
XRIS vbd vb vss rppd w=0.5u l=1.69u b=0                   ; 1 kohm: 0.3 ns with XCVA, 4 mV at the base currents
XCVA vb vssa cap_cmim w=14.09u l=14.09u                   ; 0.3 pF: base line quiet at RF

* start-up
* a 9 ns pulse from en holds ao low, so XPO charges the base line before the loop has its reference
XCSU en gsu cap_cmim w=8.11u l=8.11u                      ; 0.1 pF
XRSU gsu vss vss rhigh w=0.5u l=30.6u b=0                 ; 90 kohm, 9 ns: 50 kohm let go before ib rose at the slow corners
XSU ao gsu vss vss sg13_lv_nmos w=1u l=0.13u ng=1         ; beats XPB's 10 uA while gsu is high

* power-down
XCA ao en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        ; en low: ao to vdd, so XNO holds the base line at vss
XCP pd en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        ; en low: PMOS gates to vdd

* input match
* below the band the input is nearly lossless: LSH turns RSH on there, to VSSA, the input's own return
XCIN rfin bi cap_cmim w=14.09u l=14.09u                   ; 0.3 pF DC block
LB bi bl 600p                                             ; Lb: with CBS and the base's 45 fF, 50 ohm at 24 GHz
RLB bl b 6.032                                            ; Q 15
XCBS b vssa cap_cmim w=4.42u l=4.42u                      ; 30 fF: L-match, and a low base impedance above the band
XRSH rfin rsh vss rppd w=2u l=0.89u b=0                   ; 150 ohm
LSH rsh rshl 2n                                           ; 302 ohm at 24 GHz: 0.3 dB of loss in band
RLSH rshl vssa 20.11                                      ; Q 15

* stage 1: common emitter on VSSA, resistive load
XRBM vb b vss rppd w=0.5u l=4.23u b=0                     ; 2.2 kohm base feed
XQ1 c1 b e vssa npn13G2 Nx=3                              ; Nx 3 at 1.7 mA, Cmu 5 fF
LE e e2 5p                                                ; Le 5 pH; the bench's 50 pH on VSSA does most of the degeneration
RLE e2 e3 0.0503                                          ; Q 15
XCE e3 vssa cap_cmim w=44.67u l=44.67u                    ; 3 pF RF bypass of REM
XREM e3 vssa vss rppd w=14u l=0.86u b=0                   ; REM 21 ohm: 36 mV sets 1.7 mA lp, 3.4 mA hg; a quarter is head, with no corner
XRC1 t1 c1 vss rppd w=4u l=1.27u b=0                      ; 100 ohm: resistive, so Cmu sees no inductive load; gain 3

* stage 2: common emitter on VSS, tank1 its load
XCCP c1 b2 cap_cmim w=14.09u l=14.09u                     ; 0.3 pF coupling
XRB2 vb b2 vss rppd w=0.5u l=6.22u b=0                    ; 3.3 kohm: its base current's drop matches stage 1's
XQ2 a b2 e5 vss npn13G2 Nx=4                              ; Nx 4 at 1.2 mA: 30 mS at 24 GHz
XRE2 e5 vss vss rppd w=4u l=0.5u b=0                      ; 50 ohm: 1.2 mA from the base line, 2.2 mA hg
XCE2 e5 vss cap_cmim w=36.46u l=36.46u                    ; 2 pF RF bypass of RE2

* tank1 and the neutralising winding
XRLF vdd t1 vss rppd w=20u l=0.88u b=0                    ; 15 ohm below 3 GHz: loss at port 2 for mu; feeds both stages
XCT1 t1 vss cap_cmim w=51.59u l=51.59u                    ; 4 pF: the coil's cold end is RF ground
L1 t1 l1m 403p                                            ; tank1 coil: 24 GHz with stage 2, rf, Ck and bank1 at mid code
R1 l1m a 4.051                                            ; Q 15
* LN, wound on L1 with its cold end on VSS, carries the inverse of a; CN feeds it back to b2 against Cmu
LN n lnm 403p                                             ; 1:1 with L1
RLN lnm vss 4.051                                         ; Q 15
KN L1 LN 0.7                                              ; n = -0.7 a
XRN n nr vss rppd w=1u l=0.7u b=0                         ; 250 ohm: damps the winding's resonance with CN near 100 GHz
XCN nr b2 cap_cmim w=2.11u l=2.11u                        ; 7 fF: CN K cancels 5 of Cmu's 7 fF; the rest is loss for mu

* wire loads
CWB b vssa 3f                                             ; wire load: the base route runs over a VSSA shield
CWE e vssa 2f                                             ; wire load
CWC c1 vss 4f                                             ; wire load
CWB2 b2 vss 2f                                            ; wire load
CWN n vss 2f                                              ; wire load
CWA a vss 4f                                              ; wire load
.ends pt_lna
