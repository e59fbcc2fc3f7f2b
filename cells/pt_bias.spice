* pt_bias: constant-gm (beta-multiplier) bias with level-sensitive start-up and enable; 10 uA to each block.
* Ports: vdd (supply 1.08..1.32 V), vss (ground), en (in, CMOS: 1 = on),
*   ib_lna, ib_core, ib_lim, ib_srv (out: 10 uA each, sourced by a PMOS drain into the block's NMOS diode
*   at 0.3..0.8 V). Budget: <= 0.10 mA in all; within 5% 50 ns after en, 0.1% by 0.15 us; +-5% over supply;
*   en low: every output off, vbp to vdd, vbn, vcn and the start-up gate x to vss (leakage only).
* Probe: core current = v(ns,nr)/R(XRC) (R = rsh_rppd*32.7/1.006 + 35 ohm); zero-current state: v(ns,nr) = 0.
.subckt pt_bias vdd vss en ib_lna ib_core ib_lim ib_srv
.param rcore_l=32.7u
* enable inverter
XMEI enb en vss vss sg13_lv_nmos w=0.5u l=0.13u   ; logic inverter, static current zero
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u     ; logic inverter
* beta-multiplier core, 10 uA a branch
XM1 vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2   ; unit NMOS diode, W/L 8: near weak inversion, so I ~ n*UT*ln(K)/R
XM2 vbc vbn ns vss sg13_lv_nmos w=64u l=1u ng=16 ; K = 8 copy of M1; its Vgs deficit sits on RC
XM2C vbp vcn vbc vss sg13_lv_nmos w=8u l=0.5u     ; cascode: holds M2's Vds (DIBL there moved I 3% over supply)
XRC ns nr vss rppd w=1u l={rcore_l} b=0           ; 8.5 kohm sets I (10 uA at typ); v(ns,nr)/R = core current
XMSR nr en vss vss sg13_lv_nmos w=4u l=0.13u      ; en low: opens the M2 stack (else 0.12 uA leaks at fast_hot)
XM3 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u       ; PMOS diode, the same size as each output mirror (W/L 8, moderate inv.)
XM4 vbn vbp vdd vdd sg13_lv_pmos w=8u l=1u       ; PMOS copy closing the loop into M1
* cascode gate bias vcn (about 0.65 V): 2.5 uA into a long narrow NMOS diode
XMC1 vcn vbp vdd vdd sg13_lv_pmos w=2u l=1u       ; 1/4 of M3: 2.5 uA
XMCD vcn vcn vss vss sg13_lv_nmos w=0.5u l=8u     ; high-Vgs diode: M2 drain sits about 0.25 V above ns
* level-sensitive start-up: x is high while vbn is low (core at zero); MST then pulls vbp down
XMSP x enb vdd vdd sg13_lv_pmos w=0.15u l=3u      ; pull-up of x (about 1 uA: x rises in ns), off in power-down
XMSN x vbn vss vss sg13_lv_nmos w=4u l=1u         ; 1/2 copy of M1: 5 uA when running, beats MSP: x < 0.08 V
XMSX x enb vss vss sg13_lv_nmos w=0.5u l=0.13u    ; power-down: start-up gate to vss
XMST vbp x vss vss sg13_lv_nmos w=0.5u l=1u       ; START-UP DEVICE: sinks from vbp while x is high
* power-down clamps
XMPU vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u     ; en low: vbp to vdd (all PMOS off)
XMND vbn enb vss vss sg13_lv_nmos w=1u l=0.13u    ; en low: vbn to vss
XMCX vcn enb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; en low: vcn to vss
* output mirrors, 1:1 with M3
XMO1 ib_lna  vbp vdd vdd sg13_lv_pmos w=8u l=1u  ; 10 uA; L 1u keeps vbp fast (5% in 40 ns); 5% p-p over 0.3..0.8 V
XMO2 ib_core vbp vdd vdd sg13_lv_pmos w=8u l=1u  ; 10 uA
XMO3 ib_lim  vbp vdd vdd sg13_lv_pmos w=8u l=1u  ; 10 uA
XMO4 ib_srv  vbp vdd vdd sg13_lv_pmos w=8u l=1u  ; 10 uA
.ends pt_bias
