.subckt pt_oneshot vdd vss en fast

* timing rc, charged from en itself
XRT en c vss rppd w=0.5u l=274u b=0                          ; 143 kohm: with XCT, 0.2 us to the trip at typ
XCT c vss cap_cmim w=36u l=36u                               ; 2 pF

* trip: c within |Vtp| of en
* xps is sourced from en, so with en low nothing can pull p high, and no current flows after the pulse
XPS p c en vdd sg13_lv_pmos w=1u l=0.5u                      ; trips near en - 0.55 V: it tracks the rc corners
XNS p vdd vss vss sg13_lv_nmos w=0.15u l=4u                  ; about 2 uA sink, only while xps conducts
XPL c p en vdd sg13_lv_pmos w=0.5u l=0.13u                   ; latch: once p falls, c snaps to en; with en low it empties c

* output buffer
XN1 pb p vss vss sg13_lv_nmos w=0.5u l=0.13u
XP1 pb p vdd vdd sg13_lv_pmos w=1u l=0.13u
XN2 fast pb vss vss sg13_lv_nmos w=1u l=0.13u
XP2 fast pb vdd vdd sg13_lv_pmos w=2u l=0.13u
Cw1 c vss 2f                                                 ; wire load
Cw2 p vss 2f                                                 ; wire load
.ends pt_oneshot
