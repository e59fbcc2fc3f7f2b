* pt_core: the drawn core - stacked dual-gate NMOS mixer, replica-set PMOS load, gate bias (vrf, vlo)
* and IF stage 1, a resistive-feedback transimpedance amplifier whose input is the mixer drain node.
* Ports: vdd, vss supply; rf in (lower gate, RF via DC block, biased at vrf); lo in (upper gate, biased
*   at vlo through the tank2 coil); vrf out (~0.75 V typ, DC bias for rf, 1 pF to vss); vlo out (~1.01 V
*   typ, cold end of tank2 coil, 1 pF to vss); srv in (servo current into the TIA input node srv);
*   if1 out (TIA output, ~0.7 V DC); ifr out (no-signal replica of if1, the limiter's reference);
*   en in (CMOS, low = all off, bias nodes to rails); ib in (10 uA sourced by pt_bias, sunk here).
* Budget: 0.5 mA stack, 0.3 mA IF stage and bias; step at if1 >= 6 mV typ (-50 dBm lp, 16 mV at rf/lo);
*   IF bandwidth >= 60 MHz; 48 GHz ripple at if1 <= 1 mV.
.subckt pt_core vdd vss rf lo vrf vlo srv if1 ifr en ib
* --- enable: enb = not en; bias nodes to rails when en is low
XEI1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; enable inverter, static current 0
XEI2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XEP1 pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; en low: PMOS bias line to vdd, all PMOS sources off
XEN1 ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; en low: ib node to vss
XEN2 vrf enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; en low: vrf to vss, stack off
XEN3 vlo enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; en low: vlo to vss
XEN4 if1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; en low: if1 to vss
XEN5 ifr enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; en low: ifr to vss
* --- bias: ib 10 uA -> NMOS diode -> 31 uA into PMOS diode pb
XD0 ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1               ; ib diode, pin at ~0.55 V; L 1 um for matching
XMA pb ib vss vss sg13_lv_nmos w=5u l=1u ng=1              ; ~31 uA (CLM at its Vds adds ~20%): 1/16 of the stack current
XP0 pb pb vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1             ; PMOS diode, 31.25 uA; the unit of every PMOS source here
XCP pb vdd cap_cmim w=25.8u l=25.8u                         ; 1 pF: holds pb against the 24 GHz swing that XPL's Cgd couples from srv
* --- replica stack (1/16): sets vrf so the main stack runs at 16 x 31.25 uA = 0.5 mA
XP1 vrf pb vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1            ; 31.25 uA into the replica stack
XR2 vrf vlo rm vss sg13_lv_nmos w=0.6u l=0.13u ng=1          ; replica upper FET: 0.6u not 0.5u (1/16), as its drain sits 0.15 V above srv (DIBL at l=0.13u); 0.5u left 85 uA of load excess, 0.6u leaves 7 uA
XR1 rm vrf vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1            ; replica lower FET, gate = its own stack's drain (diode); scaled with XR2
XCR vrf vss cap_cmim w=25.8u l=25.8u                        ; 1 pF: vrf stiff at RF, loop compensation
* --- vlo: a narrow NMOS diode at the unit current
XP2 vlo pb vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4           ; 125 uA (4 units): charges pt_phs's 4 pF at vlo in ~35 ns; 31 uA took 0.4 us to settle
XC2 vlo vlo vss vss sg13_lv_nmos w=0.6u l=0.5u ng=4           ; 4 narrow fingers at 31 uA each (gm 4x, tau ~10 ns); narrow diode: Vgs = Vth + ~2 Vov, so Vds of XM1 = vlo - Vgs2 ~ Vov (tracks the knee)
* (no capacitor at vlo here: pt_phs's 4 pF at the tank2 coil's cold end is its RF ground)
* --- main stack and load
XM1 mm rf vss vss sg13_lv_nmos w=8u l=0.13u ng=4            ; lower FET, rf (fixed first-cut size)
XM2 srv lo mm vss sg13_lv_nmos w=8u l=0.13u ng=4             ; upper FET, lo (fixed first-cut size)
XPL srv pb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=16           ; load = 16 x XP1 = 0.5 mA, matched to the replica column
* --- IF stage 1: NMOS common source with PMOS source, Rf from if1 to srv (srv is the mixer drain node)
XT1 if1 srv vss vss sg13_lv_nmos w=2u l=0.2u ng=1            ; input device; Vgs at 156 uA puts srv (0.71 V typ) near vrf, the replica's drain level: load excess -25..+14 uA over corners (w=4u: 0.61 V, 18..95 uA)
XT2 if1 pb vdd vdd sg13_lv_pmos w=15u l=0.5u ng=5           ; 156 uA (5 x XP0)
XRF if1 srv vss rppd w=0.5u l=96u b=0                        ; feedback resistor, sets the transimpedance
XCF srv vss cap_cmim w=24u l=24u                            ; 0.9 pF: shunts the 24/48 GHz drain current (0.2 pF left 13 mV p-p at if1); IF pole stays at 110 MHz
* --- replica IF stage (1/4), no signal: ifr
XT1R ifr mdr vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1          ; 1/4 of XT1 at 1/4 of its current: ifr = if1's DC
XT2R ifr pb vdd vdd sg13_lv_pmos w=3.75u l=0.5u ng=1
XRFR ifr mdr vss rppd w=0.5u l=96u b=0
XCFR ifr vss cap_cmim w=18u l=18u                           ; 0.5 pF: quiet reference
.ends pt_core
