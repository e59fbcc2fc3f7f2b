* pt_phs: coupled-resonator 90-degree phase shifter - tank1 (the LNA load, node a) coupled by Ck to
* tank2 (node lo); both tanks carry the same 5-bit binary cap_cmim bank switched by sg13_lv NMOS.
* Ports: vdd (in, supply; cold end of tank1 through the LF loss resistor), vss (ground),
*   a (inout, tank1 hot node = LNA collector), rf (out, DC-blocked copy of a for the mixer's lower gate),
*   lo (out, tank2 hot node, the mixer's upper gate), vrf (in, DC bias for rf from pt_core, ~0.76 V),
*   vlo (in, cold end of the tank2 coil from pt_core, ~1.03 V), trim4..trim0 (in, CMOS, binary trim
*   code, trim4 = MSB; 1 switches a bank capacitor in: higher code = lower resonance).
* Budget: no supply current; phase of lo against rf +90 +-3 deg at 24.0 GHz after trim, LSB 100..110 MHz,
*   monotonic, range >= 3.2 GHz with 2 spare codes each end at every corner; phase moves 8..11 deg at
*   +-200 MHz; abs(a), abs(lo) within 2% between 23.8 and 24.2 GHz after trim.
* Coils are lumped (drawn outside the core): L with series R = 2*pi*24 GHz*L/15 (Q 15).
.subckt pt_phs vdd vss a rf lo vrf vlo trim4 trim3 trim2 trim1 trim0
* --- tank1: coil from vdd to a (DC path of the LNA collector)
XRLF vdd t1 vss rppd w=20u l=1.019u b=0                 ; 15 ohm in series with the coil below ~3 GHz: port-2 loss so mu > 1 (R10); 75 mV at 5 mA
XCT1 t1 vss cap_cmim w=51.64u l=51.64u                    ; 4 pF: cold end of the tank1 coil is RF ground (1.7 ohm at 24 GHz)
L1 t1 a1 250p                                                ; tank1 coil: 250 pH resonates ~176 fF at 24 GHz
R1 a1 a 2.513                                               ; its series R, Q 15 at 24 GHz
XC1 a vss cap_cmim w=6.98u l=6.98u                      ; 73.0 fF fixed: tank1 at 24.0 GHz at mid code with npn and rf loads
XCDC a rf cap_cmim w=14.14u l=14.14u                    ; 300 fF DC block to the mixer's lower gate: 20x its Cgs, rf within 5% of a
LRF vrf rfl 10n                                                ; 10 nH choke feeds vrf to rf: rf follows vrf at baseband (a 20 kohm feed let
RLRF rfl rf 100.5                                              ; supply and LNA moves on a reach the gate through XCDC, x165 at if1); Q 15 at 24 GHz
XCK a lo cap_cmim w=3.27u l=3.27u                       ; Ck 16.0 fF: abs(lo/a) ~1 at 24 GHz (1/(w*Rp2))
* --- tank2: coil from vlo (pt_core's bias, made RF ground here) to lo
XCT2 vlo vss cap_cmim w=51.64u l=51.64u                   ; 4 pF: cold end of the tank2 coil is RF ground
L2 vlo l2 250p                                               ; tank2 coil: equal to L1 so the banks track
R2 l2 lo 2.513                                              ; its series R, Q 15 at 24 GHz
XC2 lo vss cap_cmim w=7.59u l=7.59u                     ; 86.5 fF fixed: tank2 at 24.0 GHz at mid code with the mixer gate
XRQ2 lo vlo vss rppd w=0.5u l=7.69u b=0                   ; 4.0 kohm across tank2: loaded Q ~10 so the phase moves ~9.5 deg at 200 MHz
* --- trim banks: bit i = 2^i units of cap_cmim in series with an NMOS switch to vss (k = Cb/Coff ~ 1:
*     effective step Cb/2 at switch Q 1/(2 w Ron Coff) ~ 7). Both banks identical so the tanks track.
XB1C0 a x10 cap_cmim w=1.44u l=1.44u            ; bit 0: 1 x 3.10 fF
XB1S0 x10 trim0 vss vss sg13_lv_nmos w=4.20u l=0.13u ng=2      ; bit 0 switch: 1 x 4.2 um, Coff ~ Cb
XB1C1 a x11 cap_cmim w=1.44u l=2.88u            ; bit 1: 2 x 3.10 fF
XB1S1 x11 trim1 vss vss sg13_lv_nmos w=8.40u l=0.13u ng=4      ; bit 1 switch: 2 x 4.2 um, Coff ~ Cb
XB1C2 a x12 cap_cmim w=1.44u l=5.75u            ; bit 2: 4 x 3.10 fF
XB1S2 x12 trim2 vss vss sg13_lv_nmos w=16.80u l=0.13u ng=8      ; bit 2 switch: 4 x 4.2 um, Coff ~ Cb
XB1C3 a x13 cap_cmim w=1.44u l=11.50u            ; bit 3: 8 x 3.10 fF
XB1S3 x13 trim3 vss vss sg13_lv_nmos w=33.60u l=0.13u ng=16      ; bit 3 switch: 8 x 4.2 um, Coff ~ Cb
XB1C4 a x14 cap_cmim w=1.44u l=23.00u            ; bit 4: 16 x 3.10 fF
XB1S4 x14 trim4 vss vss sg13_lv_nmos w=67.20u l=0.13u ng=32      ; bit 4 switch: 16 x 4.2 um, Coff ~ Cb
XB2C0 lo x20 cap_cmim w=1.44u l=1.44u            ; bit 0: 1 x 3.10 fF
XB2S0 x20 trim0 vss vss sg13_lv_nmos w=4.20u l=0.13u ng=2      ; bit 0 switch: 1 x 4.2 um, Coff ~ Cb
XB2C1 lo x21 cap_cmim w=1.44u l=2.88u            ; bit 1: 2 x 3.10 fF
XB2S1 x21 trim1 vss vss sg13_lv_nmos w=8.40u l=0.13u ng=4      ; bit 1 switch: 2 x 4.2 um, Coff ~ Cb
XB2C2 lo x22 cap_cmim w=1.44u l=5.75u            ; bit 2: 4 x 3.10 fF
XB2S2 x22 trim2 vss vss sg13_lv_nmos w=16.80u l=0.13u ng=8      ; bit 2 switch: 4 x 4.2 um, Coff ~ Cb
XB2C3 lo x23 cap_cmim w=1.44u l=11.50u            ; bit 3: 8 x 3.10 fF
XB2S3 x23 trim3 vss vss sg13_lv_nmos w=33.60u l=0.13u ng=16      ; bit 3 switch: 8 x 4.2 um, Coff ~ Cb
XB2C4 lo x24 cap_cmim w=1.44u l=23.00u            ; bit 4: 16 x 3.10 fF
XB2S4 x24 trim4 vss vss sg13_lv_nmos w=67.20u l=0.13u ng=32      ; bit 4 switch: 16 x 4.2 um, Coff ~ Cb
.ends pt_phs
