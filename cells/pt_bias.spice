.subckt pt_bias vdd vss en ib_lna ib_core ib_lim ib_srv
.param rcore_l=37u

* beta multiplier, 10 uA a branch
XM1 vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2   ; unit diode, W/L 8: near weak inversion, I ~ n UT ln(K) / R
XM2 vbp vbn ns vss sg13_lv_nmos w=64u l=1u ng=16 ; K = 8; L 1 um keeps DIBL to about 3% over supply
XRC ns nr vss rppd w=1u l={rcore_l} b=0           ; 9.6 kohm sets I (10 uA at typ)
XMSR nr en vss vss sg13_lv_nmos w=4u l=0.13u      ; en low: opens the core
XM3 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u        ; diode, the size of each output mirror
XM4 vbn vbp vdd vdd sg13_lv_pmos w=8u l=1u        ; closes the loop into M1

* start-up
* x follows en, so it is low in power-down and high until the core runs
XRX en x vss rhigh w=0.5u l=368u b=0              ; 1 Mohm holds x up: 1.2 uA from en
XCX en x cap_cmim w=5.5u l=5.5u                   ; 45 fF: x jumps with en past the rhigh's slow RC; 30 fF left the LNA at 51.6 ns
XMSN x vbn vss vss sg13_lv_nmos w=4u l=1u         ; 1/2 of M1: 5 uA beats XRX once the core runs
XMST vbp x vss vss sg13_lv_nmos w=0.5u l=1u       ; sinks from vbp while x is high; weak: 1u/0.5u overshot 8x

* power-down
XMPU vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u     ; en low: every PMOS off

* outputs, 1:1 with M3
XMO1 ib_lna vbp vdd vdd sg13_lv_pmos w=8u l=1u
XMO2 ib_core vbp vdd vdd sg13_lv_pmos w=8u l=1u
XMO3 ib_lim vbp vdd vdd sg13_lv_pmos w=8u l=1u
XMO4 ib_srv vbp vdd vdd sg13_lv_pmos w=8u l=1u
.ends pt_bias
