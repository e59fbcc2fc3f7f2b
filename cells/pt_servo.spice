* pt_servo: DC servo of the IF chain - a gm-C integrator senses lim2 (so limiter stages 1-2 sit inside the
* loop) and a differential transconductor turns its state into a current into srv, the core's TIA input.
* Ports: vdd, vss (supply 1.08..1.32 V, ground); lim2p, lim2n in (limiter stage-2 outputs, CM ~vdd-0.35 V);
*   srv out (current into the TIA input node, ~0.6 V; lim2p > lim2n pushes current INTO srv);
*   fast in (CMOS from pt_oneshot: 1 = fast phase); en in (CMOS, low = off, srv current zero);
*   ib in (10 uA sourced by pt_bias, sunk in the NMOS diode XD0).
* Budget: 0.05 mA (output pair 20 uA + vr 4 uA + integrator < 1 uA, besides ib's 10 uA); output range
*   +-20 uA; loop corner 200 kHz slow, ~5 MHz fast tapering after fast falls; PM >= 60 deg.
* Loop: T = Rt * A12 * gm1 * Gm2 / (s C), Rt ~34 kOhm (core), A12 ~17 (limiter stages 1-2),
*   Gm2 ~0.2 mS, C = 20 pF between vc and vr. 200 kHz needs gm1 ~0.05 uS (a ~2.5 nA weak-inversion pair);
*   5 MHz needs ~25x: a ~0.9 uA pair with its own mirror, switched in by fast (servo_loop: 5.1 MHz,
*   214 kHz). In power-down vc is shorted to vr and both go to vss, so the state starts at zero current.
*   Fast-phase slew is bounded by the clipped lim2: about 0.9 uA / 20 pF = 45 mV/us at vc, ~8 uA/us at srv.
.subckt pt_servo vdd vss lim1p lim1n lim2p lim2n srv fast en ib
* --- enable and fast logic
XEI1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; enable inverter, static current 0
XEI2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XFI1 fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; fast inverter
XFI2 fastb fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XEN1 ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; en low: bias diode (all NMOS tails) to vss
XEN2 vc enb vr vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; en low: integrator state shorted to vr (state difference zero)
XEN3 vr enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; en low: reference to vss (state difference zero)
XEN4 gf enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; en low: fast tail gate to vss
XEP1 pm en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; en low: integrator mirror gate to vdd
XEP3 pmf en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; en low: fast mirror gate to vdd
XEP2 po en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; en low: output mirror gate to vdd, srv current zero
* --- start hold: vc stays on vr for the first ~80 ns after en rises, while the core's bias nodes come up
*     (if1 sits at a rail then, and integrating that wound vc beyond the output pair's range: 0.2 V of
*     error left at 0.3 us). dl follows en through 115 kohm and 1 pF; dlb is high until dl passes mid-rail.
XRD en dl vss rppd w=0.5u l=221u b=0                          ; 115 kohm: with XCD, dl crosses vdd/2 ~80 ns after en; empties in ~0.5 us after en falls
XCD dl vss cap_cmim w=25.8u l=25.8u                           ; 1 pF
XDI1 dlb dl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; hold inverter (no static current at either rail)
XDI2 dlb dl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XHV vc dlb vr vss sg13_lv_nmos w=4u l=0.13u ng=2             ; hold switch, ~0.7 kohm: the fast pair's 13 uA leaves < 10 mV on it
* --- bias: ib 10 uA in an NMOS diode
XD0 ib ib vss vss sg13_lv_nmos w=8u l=1u ng=1                ; 10 uA diode (W/L 8, ~0.45 V); mirrors below scale by W/L
XT0 to ib vss vss sg13_lv_nmos w=16u l=1u ng=2               ; 20 uA output-pair tail: the +-20 uA range
XTR vrd ib vss vss sg13_lv_nmos w=3.2u l=1u ng=1             ; 4 uA for the reference diode
XPR vr vr vrs vdd sg13_lv_pmos w=24u l=1u ng=1                ; vr = vdd - Vsg(4 uA) ~0.77 V (|Vt| limits it; 8u gave 0.76, 40u x 0.5u 0.69)
XPS vrs enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1           ; series enable: no path from vdd to vr (held at vss) when off
XSR vr en vrd vss sg13_lv_nmos w=1u l=0.13u ng=1             ; series enable of the 4 uA sink
XTR2 vr ib vss vss sg13_lv_nmos w=12.8u l=1u ng=2           ; +16 uA sink on vr, always on: the fast pair drives up to 13 uA through XCI into vr, and a
*                                                             4 uA sink let that push vr to 1.18 V; switched with fast, vr's step at its end left 13 mV at if1
* --- integrator: lim2p/lim2n pairs into a shared PMOS mirror, output vc; C from vc to vr
XTS ts ib vss vss sg13_lv_nmos w=0.15u l=32u ng=1            ; slow tail ~5 nA (W/L 1/1700 of 8): fc 214 kHz with 20 pF (l=8u: 4x)
XS1 pm lim2p ts1 vss sg13_lv_nmos w=1u l=8u ng=1              ; slow pair, weak inv.; 8 um2: sigma 2 mV / A12; W/L 1/8 lowers ts ~0.1 V, room for vc
XS2 vc lim2n ts2 vss sg13_lv_nmos w=1u l=8u ng=1              ; lim2p up: mirror sources more, vc rises
XTF1 tfa gf vss vss sg13_lv_nmos w=10.4u l=1u ng=2           ; fast tails, 13 uA a side (W/L 10.4 of 8), only while fast: slew ~0.65 V/us on the 20 pF
XTF2 tfb gf vss vss sg13_lv_nmos w=10.4u l=1u ng=2           ; (one 0.9 uA tail on lim2 slewed 8 uA/us at srv once lim2 clipped: the wake did not settle)
XRFD tfa tfb vss rppd w=0.5u l=88u b=0                        ; 46 kohm degeneration: Gm = 2/(2/gm + R) ~37 uS on lim1 (A1 ~4.4, so ~5 MHz as on lim2), linear over lim1's +-0.35 V
XF1 pmf lim1p tf1 vss sg13_lv_nmos w=8u l=1u ng=2              ; fast pair, W/L 8: 13 uA with its sources ~0.3 V above vss (1u/2u starved the tails); off in the slow phase
XF2 vc lim1n tf2 vss sg13_lv_nmos w=8u l=1u ng=2
* source switches: in power-down lim2p/lim2n sit at vdd and turn both pairs fully on, which made a path
* vdd -> pm -> pair -> pair -> vc -> vss (12 uA, and a 63 mV start state); en opens each pair's source
XES1 ts1 en ts vss sg13_lv_nmos w=1u l=0.13u ng=1            ; nA through ~5 kOhm: no offset
XES2 ts2 en ts vss sg13_lv_nmos w=1u l=0.13u ng=1
XEF1 tf1 en tfa vss sg13_lv_nmos w=1u l=0.13u ng=1
XEF2 tf2 en tfb vss sg13_lv_nmos w=1u l=0.13u ng=1
XPM pm pm vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1                ; slow mirror diode: narrow/long so pm (~0.8 V) sits at vc: 0.4 mV -> 0.06 mV systematic
XQM vc pm vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1                ; slow mirror output into vc
XPMF pmf pmf vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1             ; fast mirror diode: 13 uA a side (the slow mirror starved pm); small: pole > 50 MHz
XQMF vc pmf vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1              ; fast mirror output into vc (off, no current, in the slow phase)
XCI vc vr cap_cmim w=113u l=113u                             ; ~20 pF integrating capacitor, referred to vr
* --- fast tail gate: held at the bias while fast is high; after fast falls a 0.6 uA sink ramps it down
*     ~1.2 mV/ns, so the fast gm decays ~10x in the first 80 ns (the tapered corner), then to zero
XFP gf fast ib vss sg13_lv_nmos w=1u l=0.13u ng=1            ; pass: gf = bias while fast
XCG gf vss cap_cmim w=18u l=18u                              ; 0.5 pF: ramp capacitance
XFD gd ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1              ; ~0.6 uA ramp sink (W/L 1/16 of 8)
XFS gf fastb gd vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; sink switched in when fast is low
* --- output transconductor: pair vc vs vr, tail 20 uA; I(srv) = I(vc side) - I(vr side), +-20 uA
XO1 po vc to vss sg13_lv_nmos w=8u l=0.25u ng=1               ; vc side, into the PMOS mirror, sourced into srv; W/L 32: +-20 uA in ~+-0.1 V of vc
XO2 srv vr to vss sg13_lv_nmos w=8u l=0.25u ng=1              ; vr side: sinks from srv
XPO po po vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1              ; mirror diode, up to 20 uA
XQO srv po vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1             ; mirror output into srv
.ends pt_servo
