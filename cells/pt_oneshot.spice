* pt_oneshot: RC one-shot that holds the servo's fast phase (fast high) for 0.20 us after en rises.
* Ports: vdd (supply 1.08..1.32 V), vss (ground), en (in, CMOS), fast (out, CMOS: 1 for 0.20 us after en rises).
* Budget: 0 after the pulse (leakage only); width 0.16..0.24 us over RC, supply and temperature corners;
*   re-arms within 1 us of en falling (c discharged by MDC in a few ns).
.subckt pt_oneshot vdd vss en fast
.param rl=344u
* enable inverter
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u   ; logic inverter
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u     ; logic inverter
* timing RC: c charges from vdd through R once en is high; en low empties it
XMPC c1 enb vdd vdd sg13_lv_pmos w=1u l=0.13u     ; charge switch, Ron ~ 5 kohm << R
XRT c1 c vss rppd w=0.5u l={rl} b=0               ; R ~ 140 kohm with C: RC*ln(1/(1-Vt+/vdd)) = 0.20 us
XCT c vss cap_cmim w=32u l=32u                    ; ~1.6 pF (1.5 fF/um2 plus fringe)
XMDC c enb vss vss sg13_lv_nmos w=1u l=0.13u      ; en low: c to vss in ns (re-arm)
* PMOS-referenced level detector: d stays high until c comes within |Vtp| of vdd. Its trip tracks the
* corners against RC: ss (RC +21% at wcs) has larger |Vtp| and lower vdd, so it trips earlier; ff the reverse.
XMPD d c vdd vdd sg13_lv_pmos w=2u l=0.5u         ; sense device, weak inversion at the trip point
XMND d en vss vss sg13_lv_nmos w=0.3u l=4u        ; ~1 uA sink, only while en is high and c below the trip
XMPL c d vdd vdd sg13_lv_pmos w=0.3u l=0.5u       ; latch: once d falls, c snaps to vdd (hysteresis, no RC tail current)
* fast = en AND d (NAND then inverter)
XMA1 fb en na vss sg13_lv_nmos w=1u l=0.13u       ; NAND
XMA2 na d vss vss sg13_lv_nmos w=1u l=0.13u      ; NAND
XMA3 fb en vdd vdd sg13_lv_pmos w=1u l=0.13u      ; NAND
XMA4 fb d vdd vdd sg13_lv_pmos w=1u l=0.13u      ; NAND
XMI1 fast fb vss vss sg13_lv_nmos w=1u l=0.13u    ; output inverter, drives the servo's switch gates
XMI2 fast fb vdd vdd sg13_lv_pmos w=2u l=0.13u    ; output inverter
.ends pt_oneshot
