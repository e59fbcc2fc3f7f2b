.subckt pt_lna vdd vss vssa rfin a en range ib

* reference: ib, its copy and XA's current all return through RREF
XD0 ib ib vref vss sg13_lv_nmos w=2u l=1u ng=1            ; ib diode, 10 uA; source on vref
XN1 pd ib vref vss sg13_lv_nmos w=2u l=1u ng=1            ; 1:1 copy into the PMOS diode
XP0 pd pd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2           ; PMOS diode, 10 uA
XPH hx pd vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6          ; 30 uA more into RREF in hg: vref doubles
XSH hx range vref vss sg13_lv_nmos w=1u l=0.13u ng=1      ; hg switch
XRR vref vss vss rppd w=1u l=4.68u b=0                    ; RREF 1.26 kohm: 30 uA gives 38 mV, 2.5 mA on REM

* error amplifier: common gate, the emitter sense e3 against vref
* no tail and no pair whose gates sit at vss, so nothing conducts from ao when en is low
XPA ga pd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2           ; 10 uA
XPB ao pd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2           ; 10 uA, the output's load
XA ga ga vref vss sg13_lv_nmos w=4u l=1u ng=2             ; diode on vref
XB ao ga e3 vss sg13_lv_nmos w=4u l=1u ng=2               ; source on e3: e3 below vref pulls ao down

* class-AB output stage on the base line
XNO vb ao vss vss sg13_lv_nmos w=24u l=1u ng=12           ; 90 uA quiescent; with XPO, ao sits near ga (offset 1.5 mV typ)
XPO vb ao vdd vdd sg13_lv_pmos w=12u l=1u ng=6            ; 0.5 mA pull-up when ao falls; slow_hot hg needs its size
XRZ vb vz vss rppd w=0.5u l=28.85u b=0                    ; 15 kohm zero: settles without ringing
XCC vz ao cap_cmim w=8.11u l=8.11u                        ; 0.1 pF Miller: 32 ns lp, 37 ns hg to 5 % at typ
XCVB vb vss cap_cmim w=14.09u l=14.09u                    ; 0.3 pF: base line quiet at RF

* start-up
* a 5 ns pulse from en holds ao low, so XPO charges the base line before the loop has its reference
XCSU en gsu cap_cmim w=8.11u l=8.11u                      ; 0.1 pF
XRSU gsu vss vss rhigh w=0.5u l=15.3u b=0                 ; 50 kohm: released within 10 ns of en
XSU ao gsu vss vss sg13_lv_nmos w=1u l=0.13u ng=1         ; beats XPB's 10 uA while gsu is high

* power-down
XCA ao en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        ; en low: ao to vdd, so XNO holds vb at vss
XCP pd en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        ; en low: PMOS gates to vdd

* signal path
XCIN rfin bi cap_cmim w=14.09u l=14.09u                   ; 0.3 pF DC block; small, so the base line's RC stays 1 ns
LB bi bl 555p                                             ; Lb: with Cpi and the Miller C, resonant at 24 GHz
RLB bl b 5.580                                            ; Q 15
XRBM vb b vss rppd w=0.5u l=4.23u b=0                     ; 2.2 kohm base feed: 20 mV at 9 uA leaves slow_cold headroom
XQ1 a b e vssa npn13G2 Nx=4                               ; Nx 4: Vbe 0.93 V at 5 mA slow_cold; fT 290 GHz at 2.5 mA
LE e e2 5p                                                ; Le 5 pH; the bench's 50 pH on VSSA does most of the degeneration
RLE e2 e3 0.0503                                          ; Q 15
XCE e3 vssa cap_cmim w=44.67u l=44.67u                    ; 3 pF RF bypass of REM
XREM e3 vssa vss rppd w=20u l=0.923u b=0                  ; REM 15 ohm with its heads: the loop's current sense

* stability
* mu >= 1.05 on the VSSA return needs both: the Cmu feedback turns the tank's inductive side into negative
* input conductance below and above the band
XRIN rfin ri vss rppd w=2u l=3.846u b=0                   ; 500 ohm shunt at the pin
XCRI ri vss cap_cmim w=36.46u l=36.46u                    ; 2 pF: keeps the pin DC-free
XCF fb b cap_cmim w=11.49u l=11.49u                       ; 0.2 pF DC block of the feedback
XRF a fb vss rppd w=0.5u l=6.73u b=0                      ; 3.5 kohm collector to base

* wire loads
CWB b vss 3f                                              ; wire load
CWE e vssa 2f                                             ; wire load
CWA a vss 4f                                              ; wire load
.ends pt_lna
