# Design failures

One note a failure met while designing PairedTank: what was seen, its cause, its fix, and the run that
showed it. Attempts at a limit that is still missed are recorded under "Attempts at missed limits".

## Failures met

### pt_bias: no start-up from the zero-current state (bias block, startup bench)
Seen: with the start-up device absent, case A (VDD on, then EN) never left the zero-current state:
settle_us = 99. Cause: the beta multiplier has two stable states and the enable edge alone does not
leave the zero one. Fix: the level-sensitive start-up XMST (gate x high while vbn is low), which
tests/faults/no_startup.patch removes again in a copy to show that bias_startup then fails.

### pt_core: replica-set load left a large current excess (core_dc, typ)
Seen: the ideal bench servo had to take 85 uA out of srv with the replica stack at exactly 1/16 of the
main stack (w = 0.5 um), and to put 44.5 uA in at w = 0.65 um. Cause: the replica's upper FET drain
sits at vrf (0.75 V), 0.15 V above srv, and DIBL at l = 0.13 um makes its current depend on that. Fix:
replica width 0.6 um, which leaves 7.4 uA (run build/dev_core, core_dc at typ). The remaining
mismatch is left to the servo; a replica with its drain held at srv's level is the better fix (open).

### pt_core: 24 GHz ripple at if1 (core_dc, typ)
Seen: 13.3 mV peak to peak at if1 with 16 mV at rf and lo and 0.05 pF at srv. Cause: the stack's
24 GHz drain current (gm times 16 mV, about 0.1 mA) flows into srv. Fix: 0.9 pF of cap_cmim at srv and
1 pF on the PMOS bias line pb: 1.23 mV peak to peak (run build/dev_core2), still above the plan's
1 mV budget; the limiter's 150 MHz bandwidth filters the rest (open, budget only, no specification row).

### Benches: parameter expressions and scalar indexing in ngspice
Seen: `{2 * pi * ...}` in a .param expression stopped ngspice (pi is not defined there), and
`vector[0]` after an operating point failed ("indexing a scalar"), which left a held bench current at
zero. Fix: numeric constants in .param expressions; no index on operating-point vectors.

### pt_lna: Miller feedback made the input resistance negative (rf chain bench, typ)
Seen: with an npn13G2 of Nx = 10 S11 was +7 dB near tank1's resonance and the gain to a only ~17 dB.
Cause: Cmu (17.9 fF at Nx = 10, read from Y12 at 24 GHz) with a reactive tank load gives a negative
input conductance; there is no cascode at 1.08 V. Fix: Nx = 2 (3.6 fF) and a collector-to-base feedback
resistor (3.6 kohm lp, 4.5 kohm hg, switched by RANGE): S11 -17.2 dB lp, -10.4 dB hg at typ. Still
open: Re(Zin) reaches -36 ohm at typ and -44 ohm at fast_cold between 20 and 22 GHz (the 50 ohm source
keeps the loop positive by about 6 ohm at fast_cold).

### pt_lna: the bench paddle is most of the emitter degeneration
Seen: Re(Zin) near 100 ohm with Nx = 2 and no Le. Cause: the 50 pH VSS paddle of every bench is 7.5 ohm
at 24 GHz. Fix: Le 5 pH only; the 2 pF emitter bypass partly cancels the paddle.

### pt_lna: mirror bias without headroom; then a power-down leak
Seen: 1.18 mA instead of 2.5 mA at slow_cold, and hg only 1.4 times lp. Cause: a PMOS-fed reference at
Vbe + 160 mV leaves no Vds at 1.08 V. Fix: a bias loop that holds 10 uA times a reference resistor on a
10 ohm emitter sense resistor (2.49 / 4.99 mA at typ). Its first form leaked 27.6 uA with EN low (the
amplifier output pulled to vdd turned on a path to vss); pulled to vss instead: 0.9 nA at typ.

### pt_lna: mu below 1 between 37 and 47 GHz (lna_stab, open)
Seen: mu_min 0.46 lp at 44.7 GHz and 0.13 hg at 42 GHz at typ, negative at the fast corners. Cause:
port 2's current at node a returns through the tank capacitors and the 50 pH paddle, whose series
resonance puts a large VSS bounce into the LNA's input loop; with the paddle at 1 pH mu is at least
1.009 everywhere. Fix: not yet (second pass on the LNA's local return paths under way).

### pt_phs: lo's phase depends on tank1 as well
Seen: moving tank1's capacitor moved the 90-degree code. Cause: the mixer's upper FET couples rf into
lo through its Cgs besides Ck. Fix: the two fixed capacitors set together by simulation (73 and
86.5 fF), giving code 15 of 31 at typ.

### pt_phs: amplitude flatness against gain (open)
Seen: am_a 2.36 % and am_lo 3.89 % at typ, 7 to 11 % at the slow corners (budget 2 %). Cause: the
LNA's gain peaks above tank1's own centre; centring tank1 (am_a 1.0 %) costs 2 dB of gain. Fix: not yet.

### Trim search always returned code 0
Seen: trim_code 0 and trim_dev_deg 1e9. Cause: a one-point AC vector cannot be indexed, and the best
deviation lived in the operating-point plot, out of sight of the AC plot. Fix: the phase is carried
across `destroy` as a string and compared in the operating-point plot.

### pt_servo: polarity, offset growth with output current, and a systematic offset
Seen: first run with vc at vdd and if1 at 0.11 V (the integrator pair was wired the wrong way round);
then 8.5 mV of offset at -19 uA of output (vc fell onto the pair's tail node, so the output device left
saturation); then 0.38 mV of systematic offset (the slow mirror's diode 0.15 V away from vc at nA
currents). Fixes: pair gates swapped; slow pair 1u/8u and output pair 8u/0.25u (0.47 mV at -16 uA);
a narrow long slow mirror (0.3u/4u) that puts its diode next to vc (0.06 to 0.13 mV); the fast pair on
its own small mirror, as sharing the slow one cost its gain (2.7 MHz, 91 degrees).

### pt_servo: power-down path and start state
Seen: about 12 uA with EN low and vc starting 63 mV above vr (a 10 uA error at wake). Cause: in
power-down lim2 sits at vdd, so both integrator pairs conducted. Fix: an enable switch in each pair's
source leg, and vc shorted to vr in power-down.

### pt_core: load/stack mismatch beyond the servo's range (offset, typ, 30 samples; open)
Seen: the current needed at srv to balance the core has a sigma of 39 uA (-46 to +83 uA) over 30
mismatch samples; the servo's range is about +-22 uA, so 20 of 30 samples of the offset bench
saturate (run build/offset_typ of the IF block). Cause: vrf is set by a 1/16 replica of 0.6 um by
0.13 um FETs, whose threshold mismatch the main stack's 5 mS turns into tens of uA, and the 3 um by
0.5 um PMOS unit is copied 16 to 1 into the load. Fix: not yet (a larger replica, or the servo acting
on the load's gate; second step).

### pt_servo: the fast phase cannot settle the wake (open)
Seen: from enable, the core's start-up throws if1 by up to 0.64 V; at the end of the fast phase (0.2 us)
if1 - ifr is still 95 mV, 66 mV at 1 us. Cause: once lim2 clips, only the fast tail charges the
integrator: about 8 uA/us into srv. Fix: under way (a linear fast path that senses if1 - ifr).

### pt_core and pt_phs: the core took 0.4 us to wake (wake_if, typ)
Seen: from enable, if1 sat at a rail until about 0.15 us and the core moved if1 by 0.1 to 0.4 V until
0.4 us, whatever the servo did (runs build/d0, build/d1 in the IF block's working copy). Causes: vlo came from a
31 uA diode into pt_phs's 4 pF (0.45 V at 100 ns, within 3 mV of its final 1.005 V only at 400 ns); and
rf took its bias from vrf through 20 kohm with a 300 fF DC block from a, so every move of a (the LNA's
bias settling, the supply's IR drop) reached the gate, which the mixer's baseband gain (about 165 from
gate to if1) made into tens of mV. Fixes: vlo's diode at 125 uA (4 fingers), no extra capacitor on vlo
in the core; rf fed from vrf by a 10 nH choke (100 ohm of Q-15 loss), so rf follows vrf at baseband.
Run wake_if at typ (build/w1): if1 - ifr 79 / 40 / 40 mV at 0.2 / 0.3 / 0.4 us, against 441 / 104 / 9 mV
before, the core now quiet from about 0.1 us. The choke moved the trim code from 15 to 16 and S11 in hg
from -10.4 to -8.7 dB at typ (s11, build/c_s11).

### pt_servo: the fast phase slewed 8 uA/us once lim2 clipped (wake_if, typ)
Seen: with the core quiet from 0.1 us, if1 - ifr was still 40 to 60 mV from 0.3 us on, and the slow
phase never brought it back. Cause: with lim2 clipped, the fast pair's 0.9 uA tail was all that charged
the 20 pF integrator: 2 pi fc Vclip / (A12 Rt) bounds the slew whatever the sizes, as long as the sensed
node clips after 19 times gain. Attempts: (1) a linear if1 - ifr path in the fast phase (the second IF block step):
the integrator wound up while the core was dead and if1 - ifr stayed at 250 mV (build/w2); (2) a 3 uA,
128 kohm degenerated pair on lim2: 115 / -18 / 0 mV at 0.2 / 0.3 / 0.4 us, but phase margin 27 degrees
(build/w3, build/sl2); (3) the fast pair on lim1 (gain 4.4 to it, not 19), 13 uA a side with 46 kohm
degeneration: 5.3 MHz, 64 degrees, but if1 - ifr stuck at 195 mV through the fast phase (build/w5).
Cause of (3): vr, the integrator's reference, was a 4 uA PMOS diode; the fast pair's current through
the 20 pF pushed it to 1.18 V, from which it took 0.25 us to return. Fix: a start hold (vc on vr for
the first 80 ns, from a 115 kohm / 1 pF delay of en) and a 20 uA sink on vr, always on (switched with
fast, vr's step at its end left 13 mV at if1). Result (build/p3 of the integration copy): if1 - ifr
0.3 mV at 0.18 us, but the taper then lets it wander to -19 mV at 0.3 us and 12 mV after 0.5 us
(open: the drift after the fast phase, which the 200 kHz phase cannot pull back once lim2 clips).

### Mixer gates: baseband noise amplified into if1 (second review, case 3; open)
Seen: if1 noise 18.9 mV rms from 10 kHz to 150 MHz in the chain at typ (decode run of the integration
copy, build/d1), 15.8 mV for the core alone (core_dc, build/dev_core3), against a 5.8 mV FSK step.
Cause: the gates' baseband noise (bias core XM3 and XMO2 at 10 MHz, replica XR1/XP1 at 1 MHz, the
20 kohm rf bias feed's kT/C) sees the mixer's baseband gain gm Rt of about 165; the step itself is only
0.17 uA of drain current with 16 mV at each gate. Fix: not yet. The paths are more RF amplitude at the
gates (the step grows as its square), quiet gate bias (chokes rather than resistors, heavily filtered
vrf and vlo with a start-up bypass), and a larger replica.

## Attempts at missed limits

### lna_stability (mu >= 1, 0.1 to 100 GHz, every corner, both ranges): three attempts
1. First cut (RF block): Nx = 2, 3.6/4.5 kohm collector-base feedback, Le 5 pH. mu_min 0.46 lp at
   44.7 GHz, 0.13 hg at 42 GHz at typ; -0.15 at fast_cold hg. Cause: port 2's current at node a returns
   through the tank capacitors and the 50 pH paddle into the LNA's input loop (with a 1 pH paddle
   mu >= 1.009 everywhere). Below the band Re(Zin) reaches -44 ohm (fast_cold).
2. Second pass (RF block 2): a collector series resistor changed nothing; broadband shunt feedback
   raised mu slowly and cost 4 to 7 dB of gain; feedback acting only out of band (400 ohm in series with
   2 nH || 22 fF tuned to 24 GHz) kept Re(Zin) >= 28 ohm at every corner and raised mu to 0.71 at typ hg,
   0.46 at fast_cold: not enough (ideal components, not kept).
3. A base trap (800 pH, 30 ohm, 18 fF from base to VSS) with 1 kohm across Lb, Le 15 pH, Lb 500 pH: mu
   0.995 lp / 0.954 hg at typ, >= 1.0 at the slow corners, 0.77 hg at fast_cold; but S11 -8.2 / -5.8 dB
   and gain 23.6 / 24.0 dB (the trap loads the base at 24 GHz): not kept.
Best figure as it stands: mu_min -0.14 (fast_cold, hg) to 0.47 (slow_hot) with the rf choke
(lna_stab, build/c_lna_stab). Next: a trap of higher L and lower C, damping on the RFIN side of Lb.

### decode_lp and decode_hg at typ (errors 0, wake_us <= 0.7): two attempts so far
1. First integration (the blocks as handed back; integration copy, run build/d1 of it): 12 errors in lp,
   RXD never answered; if1 - ifr -650 mV until 0.15 us, +430 mV at 0.2 us, -248 mV at 0.4 us
   (servo_err_hs -83). Causes: the core's slow wake (vlo, the rf feed) and the servo's fast-phase slew.
2. After the fixes of "the core took 0.4 us to wake" and "the fast phase slewed 8 uA/us" above
   (build/dec_lp, build/dec_hg): 6 errors in lp (servo_err_hs -2.3, step_mv 2.74, latency 27 ns,
   power 4.34 mW) and 1 error in hg (servo_err_hs +3.6, latency 4.3 ns, power 7.51 mW). Cause left: the
   servo's state wanders by 10 to 20 mV at if1 after the fast phase ends (wake_if: -19 mV at 0.3 us,
   +12 mV after 0.5 us), which the 200 kHz phase, slewing only once lim2 clips, cannot pull back by
   0.40 us. The drift's source, found after these runs (wake_if with probes, integration copy run
   build/p5): the LNA's base line vb climbs from 0.43 V at 30 ns to 0.92 V only at 0.5 us (about
   1.3 V/us), so the LNA's current, its gain and node a settle between 0.25 and 0.5 us, after the fast
   phase. Cause: while the npn is off its emitter sense reads 0 against a 26 mV (lp) or 52 mV (hg)
   reference, so the bias loop's amplifier is only 26 to 52 mV out of balance and its output stage nets
   about 1 uA into vb's 0.8 pF. With RF on, the step and the 1.1-step pedestal then grow after the fast
   phase has ended, which is the servo error seen (fewer errors in hg, whose reference is twice as
   large). Next: a start-up pull-up of vb while the emitter sense is below the reference, so that the
   LNA settles within 50 ns as the bias does; not done in this step (found while CI ran).

### Planted power-down fault not caught (pdn, fast_hot)
Seen: the patch that drops the LNA base line's power-down switch leaves idd_ua at 1.155 uA, as without
it (300 ns runs with RF at -20 dBm); the same holds for the LNA's other clamps, singly or together
(1.28 uA in 200 ns runs without RF), and for pt_bias's vbp clamp (1.205 uA). Cause: no current source
is left in power-down: every block's bias comes from pt_bias's gated mirrors, so each local clamp is a
second layer. The fault stays in the configuration as a listed miss; the design is not made weaker for
it.

## pt_lim, pt_servo, pt_oneshot: failures met in the second form

### pt_lim: bandwidth lost at the converter's output (lim, typ)
Seen: 62 dB to the inverter's input but only 96 to 108 MHz (build/lim0, build/lim1). Cause: the mirror-loaded
converter's output node (cv) is high-impedance and carries the inverter's Miller capacitance at its trip point.
Fix: a resistor across the mirror (cv to cd, 90 kohm), which sets the pole without a dc offset, and a smaller
inverter: 57.2 to 58.4 dB, 181 to 185 MHz (build/lim4).

### pt_lim: stage 2 starved at slow_hot with 0.70 V in (lim, slow_hot)
Seen: gain to stage 3 of 15 dB at input common mode 0.70 V, slow_hot (build/lim2). Cause: stage 1's drop
(tail current from the constant-gm bias times an rppd load) grows 40 % from typ to slow_hot, so lim1 fell to
0.44 V at 1.08 V and stage 2's tail left saturation. Fix: drops of 0.40 V at typ (0.56 V at slow_hot): 48.4 to
55.0 dB at slow_hot over the window (build/lim_final), still under 54 dB at 0.70 V (open).

### pt_servo: output pair out of saturation with a reference tied to vdd (wake_offset, typ)
Seen: the error at if1 grew to -100 and +250 mV after the fast phase (build/wo0). Cause: the first form took
the output pair's reference from the pmos mirror's diode (vdd - 0.35 V); with drains at srv (0.5 V) the pair
was in triode in the slow phase. Fix: a reference tied to vss (vr at 0.52 en) and the integrating capacitor
from vc to vr, so vr's noise is common to both gates and the state is reset with it.

### pt_servo: fast pair leaking between the mirror and vc (servo_loop, typ)
Seen: slow-phase loop gain 3.8 and 0.2 V at lim2 (build/sl2). Cause: with the fast tail off, the fast pair's
two devices formed a path from the mirror's gate to vc (vc 0.6 V below their gates at lim1). Fix: the pairs'
gates from dividers of lim1 (0.7) and lim2 (0.45), so vc stays above their sources and the fast pair is off.

### pt_servo: shared mirror's dibl at nA (servo_loop, typ)
Seen: 0.6 mV at if1 in the slow phase with one mirror for both pairs (build/sl3). Cause: at nA the mirror is
in weak inversion, where 0.33 V of Vds difference (gate near vdd - 0.25 V, vc at 0.6 V) is a 20 % current
error. Fix: a small slow mirror of its own, long, and 11 % wider on the diode side: 0.03 mV (build/off5).

### pt_servo: charge left on the fast mirror's gate at the end of the taper (wake_offset, typ)
Seen: 6 to 13 mV of error at if1 after the fast phase, growing like the logarithm of time (build/wo1, wo3).
Cause: once the fast pair stops, the mirror's diode charges its gate only with its own weak-inversion current,
so the output device keeps feeding vc nA for microseconds. Fix: a weak pmos (xpu, gate gt) that lifts the gate
to en after the taper, and a 4 Mohm pull-up on the pair's common node so both devices go off alike:
0.32 / 0.51 half step at 0.40 us (build/wo24).

### pt_servo: slow mirror settling after wake (wake_offset, typ)
Seen: a drift of -0.6 mV per 50 ns after the fast phase (build/wo6). Cause: a 0.15 um by 20 um slow mirror's
gate (60 fF) charged by nA from power-down took microseconds. Fix: 0.15 um by 5 um (build/wo11).

### pt_servo: 21 uA in power-down (wake_offset, typ)
Seen: idd_pd_na 21439 (build/wo21). Cause: the input dividers returned to vss, and lim sits at vdd through
the limiter's loads in power-down. Fix: the dividers return to the output pair's tail node, which floats with
the tail off: 107 nA for bias, limiter, servo and one-shot together at typ (build/wo22).

### pt_oneshot: fourteen transistors (startup)
Seen: the first cut's one-shot held an enable inverter, charge and discharge switches, a latch, a nand.
Fix: the timing rc charged from en itself and a pmos detector sourced from en, with a latch pmos (seven
transistors): fast_us 0.168 to 0.226 over the five corners (build/st0).

## pt_core: failures met in the second form

### Stacks of 16 um by 0.13 um FETs miss the balance row
Seen: two stacks of 16 um by 0.13 um FETs at 0.32 to 0.46 mA differ by 10 to 13 uA sigma in current
over 30 samples (runs build/mmA, build/mm at typ), against 8 uA for nominal plus 5 sigma within 40 uA.
Cause: threshold mismatch times the stack's transconductance, and the kit's 2 nm length draw per
instance, which moves a 0.13 um FET's current by 2 to 3 uA. At one gate area the ratio of K12 to that
sigma is the same for every shape (about 1.3 mA/V2 per uA, DC sweeps build/geo0 to build/geo15), so
only a lower K12 lowers the sigma. Fix: 12 um by 0.18 um FETs (the stand-in's gate area) at 0.305 mA:
balance sigma 6.5 uA (build/b5), K12 6.7 mA/V2 at 24 GHz.

### The detector's null sat 23 degrees from 90 at 24 GHz
Seen: with lop at 90 degrees from rf the differential output moved by -1.4 steps (run build/c1, typ).
Cause: the upper FET runs below its fT at 24 GHz, so its gate capacitance feeds lo into the middle node
ahead of its gm; the cross term follows cos(phi + 23 deg) (stack alone, build/rfk2). A capacitor to the
middle node corrects the phase but loses 40 to 70% of K12 (build/rfk3, build/rfk4). Fix: 200 ohm in
series with each upper gate lags lo by the same angle and raises K12 a little: pedestal 0.16 step at
typ (build/c9). The 200 ohm damps tank2 too, which pt_phs can count in its own damping.

### The common-mode loop ran out of headroom at slow_hot
Seen: if1 100 mV above srv at slow_hot, pg at 0.15 V (build/c5c). Cause: with 400 ohm under each load
and W/L 32 the loads needed 0.93 V of gate drive, which left the sensing pair's drain (pd) below its
tail node. Fix: loads of W/L 128 over 300 ohm, a pair of W/L 4, the tail mirror in weak inversion, and
XC2's drain on 20 kohm instead of vdd: if1 within -24 to +82 mV of srv over the corners (build/c9).

### The common-mode loop woke slowly, and rang while fast
Seen: pg reached its level only at 250 ns, and if1's mean drifted 43 mV after the fast phase (build/w2);
lowering the bypass resistance made the fast loop unstable (phase margin -4 to 17 degrees, build/lg_v1f
to build/lg_v3f, build/lg_cf before the fix). Cause: pd, a diode, moved only 40 mV beyond pg's final
level with the whole tail in it, so pg settled through the bypass's RC; a faster RC put the loop's
crossover near the IF pole. Fix: 12 kohm over the diode (pd overdrives pg by 0.2 V), 1 pF at pg, 3 kohm
in each source of the pair (loop gain 13) and a 40 kohm bypass: 24 MHz and 39 degrees while fast
(34 to 52 degrees over the corners, build/lg_cf), 0.25 MHz and 94 degrees after (build/lg_cs); pg
settled by 0.2 us and if1's mean moves 3 mV after the fast phase at typ (build/w6).

### Power-down current of 6 uA at fast_hot
Seen: pdn_ua 6.0 at fast_hot in core_wake (build/w4). Cause: with ib at zero, XNM's leakage through the
PMOS diode was copied 12 times by the replica and IF sources, and the common-mode diode left the loads'
gate 0.15 V below vdd. Fix: pb and pg pulled to vdd while en is low; the fast inverter's PMOS became a
500 kohm pull-up to keep 26 devices: 0.65 uA at fast_hot, 0.02 uA at typ (build/w6).

### Load noise
Seen: each PMOS load gave 20% of the if1 noise power, with gate-current noise (igig) in it (build/c2,
typ; 0.73 mV against a 7.6 mV step). Fix: 300 ohm under each load: the loads' share fell to 8% each
and the noise to 0.67 mV (build/c5).

### vrf and vlo slewed past the fast phase at slow_cold
Seen: vrf 72 mV and vlo 73 mV short of their level at 0.2 us, 3 mV at 0.25 us (core_wake, build/w7,
slow_cold). Cause: the replica's 60 uA at slow_cold charged 2 pF at vrf and 5 pF at vlo (1 pF here,
4 pF in pt_phs) through the bypasses. Fix: 1 pF at vrf and 0.5 pF at vlo (40 and 9 kHz): 17 and 31 mV
at 0.2 us, 3 and 1 mV at 0.25 us (build/w8). A smaller centre-tap capacitor in pt_phs would help
more; at slow_hot the common-mode loop still settles only as the fast phase ends (open).

## pt_lna and pt_phs: failures met in the second form

Runs named build/x are the designer's exploration decks (the kit's typical models loaded by hand, no
signoff); runs named build/f_* are signoff sim runs of the committed cells and benches.

### lna_stability, fourth attempt: the VSSA return alone, and what it costs in gain
Tried: (1) the first-cut LNA on its own VSSA return with no collector-base feedback, re-matched (Nx 2 to 4,
Lb 0.4 to 1.5 nH, emitter bypass 1 to 4 pF): mu 0.22 lp and 0.30 hg at 12 GHz, gain 21.9 / 20.9 dB
(build/x, loaded by tank1, tank2 and the gate stand-ins). (2) An NMOS cascode with its gate on vdd: mu 0.92
at 33 GHz with the real load, gain 21.9 / 24.0 dB (build/x). (3) Broadband stabilisation, tuned by a
search for the most gain at mu >= 1.07: a 500 ohm shunt at the pin and 3.5 kohm collector to base, Nx 4,
Lb 555 pH: mu 1.067 (typ), 1.027 (slow_cold) to 1.11 at the other corners (build/f_stab, build/f_stabc);
gain to a 21.0 / 22.1 dB at typ (build/f_s11), against the budget of 24 / 27 dB. Cause: the Cmu feedback
turns the tanks' inductive sides (12 to 20 GHz and 28 GHz, around the coupled pair's two modes) into a
negative input conductance, and the input's own conductance is small; whatever makes mu >= 1 also loads
the band. The shared paddle's regenerative gain of the first cut is not to be had back. Kept: (3). Open:
the gain budget (about 3 dB lp, 5 dB hg short) and mu >= 1.05 at slow_cold (1.027).

### pt_phs: the passive step-up of lop costs the LNA's gain (open, a budget in question)
Seen: tuned for abs(lop) = 2.6 abs(rf), the chain gave 13.1 / 14.5 dB to a at mu >= 1.07; tuned for 1.4, it
gave 18.5 / 19.7 dB (build/x, same LNA search for each). rf times lop, which the step follows, was about
half with the larger step-up. Cause: tank2 carries two 23 fF gates, Ck and bank2, about 100 fF single-ended,
and must be damped to a loaded Q near 10 for the 9.5 degree slope, so its impedance is not higher than
tank1's; the power it takes grows with the square of the step-up and the LNA's stable gain is limited.
Kept: Ck 22 fF, abs(lop)/abs(rf) 1.69 at typ (build/f_phs). Ck is the one knob: more Ck raises the
step-up and lowers rf and the gain.

### pt_phs: bank2's step is smaller than the smallest MIM
Seen: with binary MIM caps across lop and lon (2.13 fF, the smallest, for the LSB) the LSB was 340 MHz.
Cause: a differential capacitor counts four times single-ended; the LSB needs 0.34 fF differential. Fix:
switch-limited steps (a switch of about 1 um a fF leaves a third of the capacitor in place when off), bit 0
a 2.13 fF pair behind a 6 um switch whose off capacitance cuts its step; LSB 105.6 MHz at typ (build/f_phs).

### pt_phs: the bank's bias resistors narrowed the range
Seen: 200 kohm of rhigh (61 um) on each switch node moved every code 0.5 GHz down and cut the range from
3.2 to 2.6 GHz (build/x). Cause: the resistors' own capacitance on the switch nodes. Fix: 50 kohm (15 um);
range 3.28 GHz at typ (build/f_phs).

### pt_phs: lon's mirror error came from the bench ground, not the tank
Seen: lon against -lop 4 to 6 degrees and -10 % in the chain, under 1 degree and 1.5 % with pt_phs alone
(build/x). Cause: tank1's ground current through the 50 pH VSS moves VSS itself; the mixer's gates see
their voltage from VSS, not from the bench ground. Fix: the benches take rf, lop and lon from VSS: 0.9
degree and -0.54 % at typ (build/f_phs). The centre-tap capacitor (800 fF) is tuned to cancel the common-mode
inductance L (1 - K) at 24 GHz, which the single-ended drive through Ck would otherwise leave on lon.

### pt_lna: the bias amplifier's offset followed the class-AB stage's level
Seen: es - vref 20 to 40 mV at slow_hot and fast_cold with a PMOS pair and a push-pull inverter (build/x).
Cause: the inverter's input level moved 0.1 to 0.25 V from the mirror diode's, and the low-voltage
amplifier has a gain of only 10 to 20. Fix: a common-gate amplifier and a larger output stage whose input
sits near the diode's level: 1.5 mV lp at typ, 12 mV at most (slow_hot hg), build/x.

### pt_lna: 68 uA in power-down through the error amplifier
Seen: 68 uA at typ, 108 uA at fast_hot with EN low (build/x). Cause: the clamp that holds ao at vdd (so
XNO keeps the base line low) fed a path through the PMOS pair, whose gates sit at vss, into the mirror.
Fix: the common-gate amplifier above, which has no such path: 0.2 uA for pt_lna and pt_phs at fast_hot
(build/x). tests/faults/no_lna_pdn.patch now drops that clamp (XCA): 7.7 mA with EN low (build/x).

### pt_lna: the loop rang after pt_bias's 3x overshoot
Seen: collector current to 6.3 mA at 20 ns and back through 2.2 mA, 49 ns to 5 % (build/x). Cause: pt_bias's
output reaches 3 times its final value 10 ns after EN and settles within 5 % only at about 35 ns; a fast loop
follows it. Fix: the Miller zero (15 kohm) and 0.1 pF with the common-gate amplifier: lna_settle_ns 31.2 at
typ, 29.4 to 33.0 ns over 30 mismatch samples (build/f_su30). Open: 45 to 61 ns at slow_hot and slow_cold
(build/x), where pt_bias is slower.

## pt_servo and pt_lim on the balanced core: failures met in the second form

### pt_servo: the fast phase too slow and too weak for the core's wake (wake_offset, typ)
Seen: 2.7 half steps at 0.40 us at -3 sigma on pt_core (build/wo0). Cause: pt_core's common-mode wake keeps if1
near 1 V until 0.1 us (0.13 us at slow_cold, 0.19 us at slow_hot), so the servo has under 100 ns; the old fast pair
was starved (gates at 0.7 of lim1, tail set by gt) and its loop had a dc gain of 65. Fix: a degenerated fast pair
with a switch tail, a boosted slow pair after the fast phase, see below: 0.17 half step (build/wo1).

### pt_servo: 20.6 uA from EN (wake_offset, typ)
Seen: ien_ua 21.6 (build/wo0). Cause: the reference divider and both mirrors were fed from en. Fix: the dividers
run from vdd and return to ve, the drain of one enable switch; mirrors from vdd: ien_ua 1.0, all of it pt_bias's
start-up resistor (build/wo1).

### pt_servo: 8.7 uA in power-down through the core (pd, typ)
Seen: 8.7 uA into the limiter (build/pd0). Cause: with vr at vdd in power-down the output pair was on, and the
slow dividers fed lim2's vdd through it into the core's srv nodes. Fix: every divider returns to ve, which floats
with en low: 51 nA for the IF path at typ (build/pd13).

### pt_servo: slow pair dead after power-down (wake, typ)
Seen: ts at 0.6 to 1.2 V until 0.3 us, the slow pair off (build/wd1). Cause: in power-down ts follows its gates
up, and a 5 nA tail needs microseconds to bring 0.1 pF down. Fix: a 75 fF kick from ve's fall at wake, and the
boost device on the same node.

### pt_servo: fast pair leaking into vc in the slow phase (null bench, typ)
Seen: at +3 sigma the slow loop held if1 at -199 mV, a latched state (build/nu4b), later -1.9 to -3.8 mV
(build/nu6, nu10). Cause: the fast pair's gates sat above vc - Vt, so a path ran from the fast mirror (or fs's
pull-up) through the pair into vc, as large as the slow tail. Fix: the fast pair's gates at a quarter of lim1
over vq (0.3 vdd), 0.1 V below vc at 3 sigma: slow null within 0.7 mV over +-3 sigma (build/nu15).

### pt_servo: a reference from ib too soft (wake, typ)
Seen: vr moved 0.13 V during the fast phase and the output tail by about 20 % (build/wd12). Cause: vr taken from
ib through 45 kohm carries the integrator's current into the bias diode. Fix: vr from a 30 kohm divider with 1 pF.

### pt_servo: the fast mirror's gate charge at the end of the taper (wake, typ)
Seen: -7 to -15 mV at if1 after the taper (build/wd9, wd15). Cause: as the fast pair's current falls, the mirror's
gate charge goes into vc through its output. Fix: a 1 um by 0.5 um mirror, its pull-up sourced from fs so it acts
only once the tail lets go, and a slow pair boosted to about 0.5 uA by a 0.5 V kick on its tail's source from
fast's fall: -0.17 and -0.04 half step (build/wo1).

### pt_servo: slow pair offset from dibl (null bench, typ)
Seen: slow null at -0.47 mV with equal slow-pair devices (build/nu13). Cause: xs1's drain sits 0.35 V above xs2's.
Fix: xs2 20 % wider: 0.04 mV (build/sl24).

### pt_servo: fast-phase margin of 48 degrees (servo_loop, typ)
Seen: 48 degrees at 10.4 MHz (build/sl19). Cause: the boosted slow pair, held on while fast is high, added a
6.5 MHz path through its mirror's pole. Fix: boost at 0.6 fast through 500 kohm, the rest from the kick after
the fast phase: 62 degrees at 7.8 MHz (build/sl24).

### pt_lim: 1.28 uA in power-down at fast_hot (lim, fast_hot)
Seen: ipd_lim_na 1279 (build/lim_fast_hot). Cause: each tail conducts 0.2 to 0.34 uA with its gate at zero at
fast_hot (build/limpd); a 500 kohm resistor at ib did nothing (build/lim2_fast_hot), tails at L 1.5 um leaked
more (build/lim3_fast_hot). Fix: the diode and the tails return to a footer switch that floats with en low, in
place of the cv pull-up: 135 nA (build/lim5_fast_hot); rxd stays low.

### pt_lim: under 54 dB at slow_hot (lim, slow_hot)
Seen: 53.5 dB at 0.70 V in (build/lim_slow_hot). Fix: stages 2 and 3 at 12 um by 0.13 um: 55.7 to 56.7 dB at
slow_hot, at least 55.7 dB at every corner over 0.50 to 0.70 V (build/lim5_*).

### offset bench: the servo powered down shorted srvp to srvn (offset, typ)
Seen: 2 of 30 samples never tripped (build/of21, first run). Cause: with the servo's en low its output pair's gates
go to vdd and connect srvp to srvn through the floating tail. Fix: bench switches open the servo's outputs for
the sweep, the servo stays on: 30 of 30 samples, sigma 0.36 mV (build/of24).

### servo_loop bench: the core's noise in the servo's figure (servo_loop, typ)
Seen: 3.4 pA/rtHz differential at 1 MHz at srv (build/sl21). Cause: on the real core 79 % of that power is the
core's noise returned by the loop (build/nz4). Fix: the post script sums the servo's own parts of the .noise
summary: 1.6 pA/rtHz (build/sl24).

### The stand-in core hid tank2's load (second step, with the real pt_core)
Seen: with the real pt_core in place of the stand-ins, the committed front end gave rf 6.6 mV and lop 6.7 mV at
-50 dBm lp (44 mV^2), a phase move of 5.3 degrees and the trim code at 27 (build/b1_phs, typ). Cause: the core's rf
input is 706 ohm in parallel with 45 fF, and its upper gates behind their 200 ohm are 1.24 kohm in parallel with
9.3 fF a side (AC of the core alone, build/x/core_y.sp); with tank2's own 4.5 kohm, its loaded Q fell from 10 to 5.5.
Fix: tank2 for the real load: no damping resistor, 2 x 250 pH at K 0.7 on 103 fF a side, loaded Q 9 (a tank of
coil Q 15 and loaded Q 9 on these gates is 500 ohm a side whatever its L); Ck 10 fF; banks resized (below).

### lna_stability, fifth attempt: Cmu neutralised by a winding on tank1's coil (kept, with a second stage)
Tried: tank1's coil moved into pt_lna with a second winding (K 0.7, 1:1) that carries -0.7 a back to the base
through Cn, the 500 ohm input shunt and the 3.5 kohm feedback removed. (1) The winding's cold end on VSS: mu 0.42 to
0.73 at 27 GHz (build/x r_n1_*): port 2's return current through the 50 pH VSS lead moves that end, and Cn brings
the motion to the base. (2) Its cold end on VSSA: mu 1.02 to 1.04, limited at 100 GHz (r_n2_*). (3) Re-matched,
tanks retuned: 412 mV^2 lp, 207 mV^2 hg (r_j_cn10, S11 -7 dB). Cause of the shortfall: the stage's output
conductance with the match at its base, 2.3 mS at 24 GHz, loads tank1 to 216 ohm; and hg needs about twice lp's
power gain (500 mV^2 at -54 dBm against 640 at -50), which doubling one stage's current does not give (+1 dB).
Kept: the winding on stage 2 of the two-stage LNA below.

### A second gain stage: three interstages that failed
(1) A tuned interstage (1.46 nH with 100 ohm): mu -1.2 at 7 GHz (r_k0): an inductive collector load turns stage 1's
Cmu into a negative input conductance below its resonance. (2) A transformer interstage (primary on VSSA, secondary
on VSS) to keep the VSS lead's motion off stage 2: mu below 0 at 25 to 33 GHz for every coupling tried (r_E*, r_G*).
(3) An AC-coupled common-base second stage: 440 to 580 mV^2 lp, 230 to 315 hg at 3.7 mA (r_R*). Kept: a common
emitter stage 1 (Nx 3, 1.5 mA) on VSSA with a 100 ohm resistive load, coupled to a common emitter stage 2 (Nx 4,
1.2 mA) on VSS whose load is tank1 and whose Cmu the winding cancels (Cn 7 fF behind 250 ohm).

### mu with port 2 returned to ground: the VSS lead in the input loop
Seen: the two-stage LNA at 1000 to 1500 mV^2 had mu 0.83 to 0.97 at 15 and 44 GHz in hg (build/x r_y0, r_L*); with
port 2 returned to VSS instead of ground the same circuit gave 1.00 to 1.08 (r_F0, r_X3), with an ideal VSS lead
1.02 to 1.06 (r_D0_vss0). Cause: port 2's current returns through the 50 pH VSS lead (0.23 V at VSS a volt at a,
44 GHz, build/x/q_pa), and reached the input through VSS-referred parts: the base line's decoupling (vb to VSS,
then 2.2 kohm to the base), the class-AB drains, the base wire load, and stage 1's load. Fix: the base line split by
1 kohm into the loop's node (decoupled to VSS) and the bases' line (decoupled to VSSA); the base route over VSSA;
30 fF from the base to VSSA; a 150 ohm and 2 nH shunt from RFIN to VSSA for the band below; 250 ohm in series with
Cn. mu 1.104 lp, 1.067 hg at typ (build/g_lna_stab_typ), 714 and 828 mV^2 (build/g_phs_trim_typ). Open: 1.008 in hg
at fast_cold, 47 GHz (build/g_lna_stab_fast_cold); Cn 6 fF gave 1.017 there and 639 mV^2 at typ: not kept.

### The LNA's loop overshot behind pt_bias
Seen: lna_settle_ns 48.5 at typ (build/c7_su): the supply current rose to 2.9 times its final value at 20 ns and
rang, stage 2 following the base line open loop. Fix: 0.15 pF Miller capacitor and a 22 kohm zero: 29.3 to 31.7 ns
over 30 mismatch samples (build/g_startup_typ); 43.0 ns at slow_cold, 50.2 ns at slow_hot (build/d2_su_*). The startup bench now times the LNA's supply current (both collectors and
0.13 mA of bias), since tank1's coil is inside pt_lna.

### Bank2's steps on the smaller tank2
Seen: the bits scaled from the first pass gave steps of 49 to 188 MHz (build/c1_phs). Cause: a floating switch's off
capacitance (with its bias resistors about 0.8 fF a um) makes a bit's step C^2 / (C + Cp), not C. Fix: each bit set
against its measured step (build/c2_phs to c6_phs): range 3.35 GHz, LSB 109 MHz at code 14, 85 to 133 MHz across
the range, monotonic (build/g_phs_trim_typ). Open: 130 MHz at the code the slow corners pick (build/g_phs_trim_slow_*).

### The chain's operating point at fast_hot (open)
Seen: s11, lna_stab and phs_trim on pt_rx stop at fast_hot: gmin and source stepping fail and the transient
operating point ends in NaN at the LNA's first npn (build/k_s11_fast_hot, build/k_lna_stab_fast_hot,
build/k_phs_trim_fast_hot). The committed cells fail the same deck there (build/y/op_old.sp), the LNA with pt_bias
alone converges (build/y/lna_fh.sp), and any nodeset, an option such as pivtol or gmin, or a 10 ohm change in one
resistor lets it converge: Newton's path, not a missing solution. Not fixed here.

### abs(a) and abs(lop) across the cap corners (open)
Seen: am_a -4.97 % at fast_cold, am_lo 2.94 % at slow_cold and 2.75 % at slow_hot (build/g_phs_trim_*), against
-2.04 and 0.79 % at typ; the committed front end on stand-ins gave -1.67 % and 2.86 % (build/old/build/o_fc, o_sc).
At typ the detector bench, which takes a and lop from ground, reads 1.77 and 1.97 % (build/g_det): lop's tilt exceeds
a's by 2.8 % from VSS and 3.7 % from ground (Ck's j w and the trim's residual), so tank1 sits where both pass.
Cause: the code that recentres tank2 (mostly MIM) over the cap corner moves tank1 (mostly the rf gates, the npn and
wire load) by bank1's tracking ratio, which is set at typ. Not fixed: more MIM on tank1 lowers its impedance.

## pt_bias and the chain's benches: failures met in the second form

### Trap lets a settled branch current drift (startup, typ)
Seen: with trap as the default method the bias output current, read through a 0 V source, crept from
12.0 to 11.3 uA over 10 us while every node voltage of pt_bias stayed put (build/b_start, and a
12-transistor bias deck by hand). Cause: the trapezoidal rule carries a capacitor's current forward
undamped, so the current read at a large, settled step keeps its error. Fix: startup runs gear, said in
the deck (a slow non-RF bench); the RF decks read voltages and inductor currents only.

### pt_bias: the start-up kick overshot eight times
Seen: with a 0.1 pF kick from en to the start-up gate and a 1 um by 0.5 um start-up device the output
current peaked at 81 uA, 8 times its final 10 uA, 4 ns after en (bias deck by hand, gear, typ), and
the LNA's bias loop rang on it (pt_lna notes above). Cause: the kick holds the start-up device on
until vbn has risen, while it sinks hundreds of uA from vbp. Fix: a 0.5 um by 1 um device and a 30 fF
kick: 18 uA peak, settled within 5% in 29 to 43 ns over the corners (build/b_start2).

### pt_bias: fewer devices cost 13% of current
Seen: without the first cut's cascode the core ran at 11.1 uA (build/b_start). Cause: M2's
drain-induced barrier lowering at 0.67 V of drain. Fix: core resistor 37 um long instead of 32.7 um:
9.60 uA at typ (build/b_start2); the bias check's nominal currents were taken again from that run.

### CW benches: a 1 uF hold across the servo's capacitor slowed trap fourfold
Seen: the detector's 160 ns took 16 minutes instead of 4 (13.6 Newton iterations a time point,
build of the integration copy, detector at typ), and a 10 ns run with RF off took 8.9 iterations a
point against 2.0 without the hold. Cause: 1 uF at a 1 ps step is a companion conductance of 2e6 S,
whose current the Newton test must settle to reltol. Fix: the state is held through 1 ohm to a source
set from the operating point (benches/servo_hold.inc): 2.0 iterations a point.

### step_check at h = 2 ps: the mark/space centre moved (typ, fast_cold)
Seen: at a 2 ps maximum step the CW step held (8.04 against 8.14 mV at h/4, reltol 1e-4, typ) but the
centre of mark and space moved by 0.18 half step at reltol 1e-4 and 0.71 at 1e-5 (build/h2_sc_typ);
0.20 and 0.71 half step at fast_cold (build/h2_sc_fc), against 0.1. Cause: the source is pre-warped for
steps of exactly h; where the step control shortens them (most of the time at reltol 1e-5), a tone
pre-warped for 2 ps stands up to 180 MHz below its frequency, which is most of the FSK deviation. Fix:
h = 1 ps, where the pre-warp is 45 MHz: 0.53 % and 0.084 half step at fast_cold (build/sc1_fc). The
decode runs at 2 ps decoded without error at typ and slow_hot in both ranges (build/h2_dlp, build/h2_dhg,
build/h2_dlp_sh, build/h2_dhg_sh), in 15 minutes each, eight side by side; they are not the project's h.

### step_check: no value at fast_cold in two CI runs
Seen: in the CI run of ce6dd05 and again in that of 4b3a64a, step_check at fast_cold gave no value. In the
second all four transients ran to 60 ns and ngspice printed each mean (reruns 0), yet the first value kept
for the end (set mh4 = "$&mk") came back as garbage bytes; in the first it was the fourth. The same deck
gave every value in two runs here (build/sc1_fc, build/sc1b_fc). Cause: a measured value kept in a control
variable across later transients is not safe in ngspice here; other benches use such a variable only on
the next line. Separately, at 2 ps one run stopped at 1.8 ps with "timestep too small" in the LNA's first
npn (build/h2_sc_fc), not reproduced in shorter runs. Fix: the deck prints each mean as it is measured,
and benches/post/step_check.py compares them (ptrx.rf.step_agreement, with a test on known runs); a run
that ends before 59.9 ns runs once more at another print step, and the post script counts the reruns.

### step_cw at the slow corners, attempt 1: the LNA's reference in rsil (slow_hot, slow_cold)
Seen: the CW step is 1.99 mV at slow_hot and 3.19 mV at slow_cold against 8.04 at typ and 3 at least
(detector, build/det_slow_hot, build/det_slow_cold; cw_step at typ, build/cw_typ). Cause: at slow_hot the
LNA's gain to a falls 4.2 dB (27.5 against 31.7 dB lp, build/sh_s11) with gm/VT and 12% less collector
current, and it acts twice, on rf and on lo; the core's K12 falls from 5.62 to 3.86 mA/V2 (core_dc,
build/sh_core_dc). At slow_cold pt_bias gives 6.55 uA against 9.60, and the LNA's collector current
follows it (0.96 against 1.53 mA, build/sc_s11). Tried: RREF in rsil (+3100 ppm/K), so that the
collector current follows temperature: 2.77 mV at slow_hot, but 2.44 mV at slow_cold (build/rsil_det_slow_hot,
build/rsil_det_slow_cold); not kept. Next: a reference for the LNA from a difference of two Vbe, so that
its gm is set by a resistor ratio and not by pt_bias's current.

### CI took 76 minutes against 75
Seen: the CI run of the previous commit took 76 minutes, 60 of them in the specification's rows.
Cause: fifteen runs of 20 to 25 minutes (thirteen decode runs and step_check at two corners) fill two
waves of eight, and the swapped-LO fault ran the 160 ns detector at five corners after them. Fix:
step_check's rows come first among the project's rows, so that its runs queue ahead of the other
project runs (in CI the runs started in the order of the rows, not of the benches), and the fault is judged on
cw_step, 60 ns (132 s at typ, build/cw_typ).

### lna_settle over mismatch: 3 of 30 samples past 50 ns (startup, typ)
Seen: in the CI run of the previous commit the LNA's supply current came within 5% at 41.7 to 51.6 ns
after EN over 30 mismatch samples, 44.9 ns nominal (build/t_startup). Cause: the LNA's loop follows
pt_bias, whose output comes within 5% only at 35 ns. Tried: the LNA's Miller capacitor 0.12 pF instead of
0.15 pF: 40.0 to 47.9 ns (build/miller012_su30); not kept. Fix: pt_bias's start-up kick 45 fF instead of
30 fF, which lifts the bias sooner: 37.2 to 44.3 ns over the 30 samples, 39.1 ns nominal (build/kick45_su30,
build/kick45_su0); settle_us 0.030 to 0.041 us over the corners (build/kick45_su_*). At the slow corners the
LNA settles in 73 to 75 ns (no row there).

## pt_servo and pt_core: the wake at the slow corners

The row wake_offset (resid_040_hs at most 0.2 half step at every corner) stood at 0.169 typ, 5.43 slow_hot,
8.05 slow_cold, 0.196 fast_cold and 0.686 fast_hot in CI. Runs named below are in the if3 worktree's build/;
op1 to op6 are operating points of the IF path at several corners in one ngspice run (build/x/op*).

### What held the slow corners (CI cells, slow_hot and slow_cold)
Seen: at slow_hot the loads' gate pg slewed from vdd to 0.33 V until 0.19 us through the 40 kohm bypass,
which saturates near 8 uA, and srv sat at 0.1 to 0.3 V meanwhile, so if1 carried no error (build/d1). After
the fast phase the error crossed zero and stayed at +21 mV (slow_hot) and +31 mV (slow_cold) at 0.40 us
(build/d1, build/d2). Cause: the fast pair's current returns through xci into vr, and with 30 kohm behind
vr it pulled vr 0.17 V down at slow_cold; the output pair's tail, which at 3 sigma keeps only 0.07 V even
at rest (op1), went into triode, so the fast loop set a state 60 mV too large and the slow loop, at 3 nA,
could not take it back in time.

### Attempt 1: pg kicked by pb, and vr at 7.5 kohm
Tried: xcg's bottom plate on pb instead of vdd (pb falls 0.5 V at wake and takes pg most of the way with
it), and vr from a 7.5 kohm divider with 2 pF (40 uA). Figures (build/a1_*): resid_040_hs 0.180 slow_hot,
2.20 slow_cold, 0.281 fast_hot; pm_fast_deg 60.1 typ, 72.3 slow_hot, 68.7 slow_cold, 44.0 fast_cold,
59.5 fast_hot; pm_slow_deg 83.1 to 87.2. Cause of the misses: at slow_cold the bias filters vrf and vlo
now set the wake (valid error from 0.12 us, build/d3), and vr still fell 50 mV at the end of the fast
phase, enough to starve the tail again; at fast_hot the residual was a dc one, xf2 leaking 2.3 nA into vc
from fs at 3 sigma (its gate above vc, op2; 2.2 nA at slow_cold), against a slow tail of 3 to 10 nA. The
fast-phase margin fell at fast_cold through the servo's vr, not pt_core's change (build/p1: 43.98 with
pt_core put back). Kept: pt_core's xcg on pb. Put back: the divider (replaced in attempt 2).

### Attempt 2: vr from a diode, xf2 cut off in the slow phase, the fast divider compensated
Tried: vr at a diode's gate (W/L 1, L of the output pair) fed by 22 kohm, 24 uA at typ: vr 0.68 to
0.70 V over the corners, the tail at 3 sigma 0.14 V at slow_cold (0.07 before) and still 0.13 V of vds on
the output pair at fast_cold (op3, op4); xqd, gated by fs, grounds vq once the fast tail has let go, so
the fast pair's gates fall under vc and xf2 leaks pA (op4); 8 fF across each 200 kohm of the fast pair's
input divider. Two transistors (pt_servo 20). Figures: resid_040_hs 0.158 typ (build/f_wake_offset_typ),
0.189 slow_hot, 0.054 slow_cold (build/a2_wake_offset_*), 0.206 fast_cold (build/f_wake_offset_fast_cold),
0.269 fast_hot; pm_fast_deg 62.7 typ, 75.0 slow_hot, 71.0 slow_cold, 45.95 fast_cold, 60.9 fast_hot;
pm_slow_deg 83.2 to 87.1; fc_slow_khz 104 to 513, as in CI (build/a2_servo_loop_*). Kept.

### Open: the fast corners' residual after the boost (wake_offset, fast_cold and fast_hot)
Seen: at 0.40 us both signs sit negative, -0.80 and -0.69 mV at fast_cold, -1.04 and -0.50 mV at fast_hot,
while the slow null at rest is -0.27 and +0.01 mV (fast_cold) and -0.56 and -0.10 mV (fast_hot, op4). A
1.5 us run at fast_cold (build/d5) shows the error going back to -0.28 mV with the slow loop's 0.35 us, so
the state is left about 0.4 mV off as the boost fades (0.28 to 0.36 us), most likely by the fast mirror's
gate rising to vdd through xpu and coupling into vc. The null at rest also moves with vdd, +0.35 mV at
1.08 V and -0.1 to -0.3 mV at 1.32 V (op4): the slow pair's drains differ by gs - vc, which follows vdd,
while xs2's 20 % compensates a fixed 0.35 V. Next: a boost that outlasts the fast mirror's release, and a
slow pair of longer L against dibl.

### Attempt 3 (on branch if3, not yet in main)
This attempt (commit c7b318f of the if3 worktree, runs in its build/) came after the CI run of this step had
started, so main keeps attempt 2 and the rows wake_offset and servo_range_p stay pending on main; it goes in
with the next CI run. The slow mirror's gate charge and the boosted null:
Seen: the open note's suspect was not the cause. In a probe of the currents at fast_cold (build/x3/tr1) the
fast mirror's output carries 1.3 pA after the fast phase, while at 0.40 us the slow mirror's diode carries
16.0 nA to xs1's 12.1 nA: as the boost fades the pair's current falls back to rest, gs rises (0.2 V/us on
about 18 fF) and the mirror copies that charge into vc, so both signs end negative. ts, held by xkt's 75 fF,
keeps the pair 11.6 nA over its rest current at 0.40 us and stretches this tail. At slow_hot the boost is
still 150 nA at 0.40 us, and its null lies above the rest null by 0.3 mV at 100 nA and 1.1 mV at 1 uA (op
probes with an added tail current, build/x3/bn_*): ts falls while xs2's drain stays at vc (dibl), and the 20 %
width ratio's offset grows with the inversion level. In the old cell this positive error and the negative gate
charge cancelled at slow_hot only. Tried in probes: a quarter-size mirror (fast corners 0.10, slow_hot 0.33,
build/x3/w_v1; with the 8 um pair the servo's own offset sigma at if1 went from 0.24 to 0.38 mV over 30 seeds,
mm_base, mm_dv8); xkt at 10 fF (0.45 at fast_cold, the boost too short, w_k10); gp's filter halved (0.54 at
fast_cold, w_v3); longer slow pairs of larger area (W 2 um L 8 um, W 1 um L 20 um: the boosted loop rang, its
margin at 1 uA of boost falls to 37 degrees at fast_cold on the old cell, lp_*).
Fix (kept on branch if3): xs1 and xs2 equal at 1 um by 8 um, the dibl offset set instead by xb2n (126 kohm, s2n 8 mV over
s2p at typ), the mirror at 1 um by 1.4 um, and 45 fF across each 80 kohm of the slow divider. No transistor
added. Figures (build/a3_*): resid_040_hs 0.083 typ, 0.150 slow_hot, 0.100 slow_cold, 0.077 fast_cold, 0.172
fast_hot; range_p_hs / range_m_hs 0.011 / 0.137 typ, 0.012 / 0.161 slow_hot, 0.059 / 0.176 slow_cold, 0.010 /
0.137 fast_cold, 0.119 / 0.099 fast_hot; pm_fast_deg 64.2, 75.9, 72.4, 47.8, 62.7 and pm_slow_deg 83.7 to 87.4
in the same order; noise as before. Cost: offset_mv sigma 0.385 mV at typ against 0.317 (build/a3_offset_typ),
from the smaller mirror, and its mean 0.26 mV lower, as the nominal null at typ moved by +0.19 mV when xb2n
centred the corners. Open: fast_hot stays the tightest wake corner, where the boost lasts longest and the fast
mirror's output leaks 0.35 nA into vc.

## The crossings and the servo's range: failures met

### The bias check stopped every bench at the crossing corners (crossings, first run)
Seen: in the first run of the crossings configuration every bench with an operating point check ended in
"bias current 8.27 uA is outside +-10% of 6.55 uA" at ss_cold_bcs, and likewise at the other crossing
corners (build/crossings1.log). Cause: benches/bias_check.inc knew the core current of the five locked
corners only, keyed by supply and temperature, and ss with bcs resistors draws 26 % more than ss with wcs
at the same supply and temperature. Fix: the check is keyed by supply, temperature and the rppd corner
(rsh_c), with the nominals from startup's icore_ua at the crossing corners; where two MOS corners share a
key their figures lie within 4 % of the mean.

### The LNA settled in 73 to 86 ns at the slow MOS corners (crossings, startup)
Seen: lna_settle_ns 85.7 at ss_cold_bcs, 84.4 at ss_hot_bcs, 64.3 at sf_cold_low, 57.6 at ff_hot_low,
50.8 at fs_cold_low (crossings run 2, build/signoff/pairedtank_crossings); at the locked corners 74.6 at
slow_hot and 73.1 at slow_cold (build/su_slow), where no row looked (lna_settle is a mismatch row at typ).
Cause: the LNA's bias loop slews on pt_bias's current, which is 30 % low at 1.08 V and -20 C, and its
Miller capacitor is sized at typ. Fix so far: the row lna_settle_nominal holds the nominal start-up to
50 ns at every corner; it stands pending at the slow corners (see the attempts below, if any).

### The servo could not cover 5 sigma of the balance one way (servo_range, every corner)
Seen: with 5 sigma of the balance (6.88 uA, the typical sigma) added so that the servo must sink more
from srvp, the servo gave 23.1 uA of the 34.4 needed at typ, 15.6 at slow_hot, 19.0 at slow_cold, and the
residual stood at 18.8, 31.8 and 28.7 half steps (build/sr_c); the other way it gave the full 34.3 uA.
wake_offset's 3 sigma (20.6 uA) lay beyond it at slow_hot. Cause: vr sat at 0.54 vdd, and vc could not
fall below the slow pair's tail node plus its saturation (0.50 V against vr 0.65 V at typ, build/sr2), so
the output pair never fully steered that way. Fix: the servo's vr from a diode (the wake attempt 2 above)
lifts it to 0.68 to 0.70 V at every corner: 34.35 uA at typ (build/sr_m1). With each corner's own sigma
(core_balance, 30 samples: 6.88 typ, 5.42 slow_hot, 5.53 slow_cold, 8.33 fast_cold, 7.54 fast_hot,
build/cb_*30) the residual is at most 0.21 half step (build/sr_m2), which the rows servo_range_p and
servo_range_m now judge. The balance's sigma at fast_cold, 8.33 uA, is over the plan's 8 uA, which the
row balance_sigma judges at typ only.

## pt_bias and pt_lna: the step at the slow corners

Attempt 1 (RREF in rsil) is recorded above under "step_cw at the slow corners, attempt 1". Runs named
build/a2_* and build/f_* are signoff sim runs on this branch; build/*_op* runs are a local copy of s11 that also
prints the LNA's bias nodes.

### step_cw at the slow corners, attempt 2: the LNA's current from a difference of two Vbe (kept)
Seen first: the bias loop held the emitter sense e3 at 3 ib times RREF, so the collector current followed
pt_bias (6.55 uA at slow_cold against 9.60), and the common-gate amplifier's low gain (about 25) left an offset
from the class-AB stage's level: e3 37.1 mV against 41.1 mV of reference at slow_hot, 38.4 against 39.5 mV at typ
(build/b0_op, build/b0_opt). With REM's resistor corner, Ic1 was 1.35 mA at slow_hot and 0.96 mA at slow_cold
against 1.53 mA at typ. Tried: the amplifier's MOS pair replaced by npn13G2, a diode XQA (Nx 1, 10 uA) and a common
base XQB1 (Nx 2, 5 uA) whose emitter is e3, so that the loop holds e3 at VT ln 4 (36 mV at typ), and a second
common base XQB2 (Nx 6) switched onto e3 in hg for VT ln 16. RREF and the hg mirror went, so the count stays 16
(5 npn13G2); REM 21 ohm, a quarter of it head resistance, which has no corner. e3 came out at 35.8, 43.0, 29.2,
29.9 and 43.7 mV at typ, slow_hot, slow_cold, fast_cold and fast_hot (1.34 to 1.42 VT), so the current no longer
follows pt_bias. Figures (lp unless named):

| corner | Ic1 lp / hg, mA | gain to a lp, dB | step_cw, mV | mu_min |
|---|---|---|---|---|
| typ | 1.70 / 3.44 (CI 1.53 / 3.06) | 32.2 (31.7) | 8.91 (8.04), build/f_cwt | 1.028 (1.030), build/f_stt |
| slow_hot | 1.90 / 3.74 (1.35 / 2.69) | 29.8 (27.5) | 3.41 (2.01), build/a2_cwsh; 3.39 at reltol 1e-5, build/f_cw5sh | 1.061 (1.091), build/f_stsh |
| slow_cold | 1.28 / 2.63 (0.96 / 1.95) | 29.9 (28.0) | 5.08 (3.24), build/a2_cwsc | 1.069 (1.085), build/f_stsc |
| fast_cold | 1.53 / 3.10 (1.71 / 3.43) | 34.2 (35.4) | not run | 0.977 (0.943), build/a2_stfc |
| fast_hot | 2.26 / 4.54 (2.30 / 4.57) | 33.9 (34.4) | 9.31 (10.45), build/f_cwfh | 0.980 (0.961), build/a2_stfh |

Currents and gains are from build/a2_opt, a2_opsh, a2_opsc, f_opfc and f_opfh. At typ: s11 -14.96 dB lp and
-16.58 dB hg (build/f_s11t); supply current 4.50 mA lp and 7.27 mA hg at the operating point, 0.20 and 0.40 mA
above CI's, so about 5.40 and 8.72 mW; settle_us 0.034 and lna_settle_ns 41.9 against 39.1 (build/f_sut, no
mismatch samples); idd_ua 1.00 at fast_hot (build/f_pdnfh), and 8279 uA with XCA removed, so the power-down fault
is still caught (build/flt_pdnfh). Kept. Open: in hg at slow_hot the loop is near its headroom (vbd 1.02 V on
1.08 V, ao 0.18 V, XQB in soft saturation, stage 1's collector at 0.57 V, build/a2_opsh), where e3 is 1.7%
under twice lp's; hg's gain there rose only 0.6 dB for 39% more current.

## pt_lna: the start-up at the slow corners

Runs named build/p* are a dev copy of startup's case C (pt_bias and pt_lna from EN, gear, same timing
and the same 5 % measure) with several variants of the cells side by side in one deck; build/r1_* are
signoff sim runs of the committed cells and benches. All are in the rf3 worktree.

### lna_settle_nominal, attempt 1: the loop waited on the gate charge of its output stage (slow_hot, slow_cold)
Seen: lna_settle_ns 67.8 at slow_hot and 62.4 at slow_cold against 50 (main's build/su_m2; 67.8 and 62.5
in build/p1_sh and build/p1_sc). The LNA drew no current for the first 35 ns: the start-up pulse took ao
only to 0.55 V (slow_hot) while XNO, 24 um by 1 um, held the base line at vss, and let go at 5 ns,
before pt_bias's current rose (ib 5 uA at 10 ns, ga up at 14 ns). The loop then slewed ao from 0.64 V to
0.18 V in 20 ns and back up to its 0.33 V, pulled up by IB (5 uA) alone, into about 0.6 pF, most of it the
gates of XNO and XPO (36 um2 at L 1 um) rather than the 0.15 pF Miller capacitor. Cause: ao's own
capacitance and its 5 uA pull-up, and a pulse timed at typ. Tried, in build/p1_* to build/p4 (slow_hot /
slow_cold, ns): the output stage at L 0.5 um with W/L kept, 55.5 / 51.2; with the pulse at 90 kohm as
well, 46.9 / 42.9, and with XCC 0.1 pF, 37.5 / 29.2; XCC 0.1 pF or the longer pulse alone, 69.6 / 77.5
and 57.5 / 50.9; pt_bias's kick at 60 fF, 64.9 / 58.9, not kept. With the pulse at 60 kohm the slow
corners came back to 47.7 / 53.1, so IA and IB were doubled as well (ratio, and so e3, unchanged): 30.7 /
23.7, and 37.3 / 38.6 with the 60 kohm pulse. Fix: XPA 20 uA and XPB 10 uA, XNO 12 um by 0.5 um and
XPO 6 um by 0.5 um, XCC 0.1 pF, XRSU 90 kohm (9 ns); pt_bias unchanged. Figures: lna_settle_ns 30.8
slow_hot (build/r1_sush), 23.8 slow_cold, 19.9 fast_cold, 18.3 fast_hot (build/r1_su_*), 17.7 typ and
17.3 to 18.5 ns over the 30 samples (build/r1_su30); settle_us 0.0295 to 0.0404 us over the corners.
Kept: step_cw 3.418 mV slow_hot (build/r1_cwsh) and 8.972 mV typ (build/r1_cwt); s11 -14.91 dB lp and
-16.48 dB hg, Ic1 1.703 / 3.435 mA, supply 4.523 / 7.290 mA, 0.022 and 0.015 mA above attempt 2
(build/r1_s11t); idd_ua 0.947 at fast_hot (build/r1_pdnfh).

### lna_stab moved by 0.002 at most with attempt 1 (open)
Seen: mu_min 1.0296 typ, 1.0610 slow_hot, 1.0681 slow_cold, 0.9776 fast_cold, 0.9787 fast_hot (build/r1_st_*),
against 1.0281, 1.0612, 1.0688, 0.9769 and 0.9801 before (build/f_stt, f_stsh, f_stsc, a2_stfc, a2_stfh): lower
by 0.0007 at slow_cold and 0.0015 at fast_hot, each in hg near 40 GHz. Cause: not shown; the bias loop is
behind 1 kohm and 0.3 pF to VSSA at those frequencies, so most likely the small shift of hg's collector
current (XQB2 carries 7.5 uA through XSH now). Not fixed within the runs allowed; putting IA and IB back at
10 and 5 uA would keep the other changes at 37.5 / 29.2 ns (build/p4) and is the first thing to try.

### The start-up now overshoots more at the fast corners
Seen: with the 90 kohm pulse the supply current peaks at 1.29 and 1.37 times its final value at slow_hot
and slow_cold (build/p4), but with IA and IB at 10 and 5 uA it reached 2.0 times at typ, 4.0 times (11 mA
for about 5 ns) at fast_cold and 2.6 times at fast_hot, against 1.9, 2.6 and 1.9 before (build/p3); the
committed cells' peaks at typ and the fast corners were not measured. Cause: the pulse holds ao low past
the point where the loop would take over once pt_bias is fast. No row judges it; settling is 18 to 20 ns
there.

### The chain's operating point lost at fast_hot after the trim search (cw_step, fast_hot)
Seen: with pt_lna's two-Vbe bias loop, cw_step at fast_hot ended with "Transient op failed, timestep too
small", trouble at the loop's npn diode XQA, in the operating point after the trim search's passes
(build/pre_cw_step); the same operating point from a fresh start, at code 0 or code 24, converged
(build/opt/r_base, build/opt/r_c24). Cause: Newton's path from the previous pass's solution, the same kind
of failure as "The chain's operating point at fast_hot" above. Fix: benches/lna_nodeset.inc, a nodeset of
the loop's output (ao 0.4 V, vbd 0.85 V) in cw.inc and decode.inc: the trim search and the hold then
converge to the same point (build/opt/r_tsns: ao 0.40265468 V against 0.40265468 V from a fresh start).

## pt_phs: flatness and the pedestal across the corners (on branch phs3, not yet in main)

These attempts (commit 2748e9a of the phs3 worktree, runs in its build/) were made on the cells of 30939a4, before
this step's pt_lna and pt_servo changes, and came after this step's CI run had started; main keeps the pt_phs of
30939a4, and am_a, am_lo and late_carrier_pedestal stay pending on main. The placement below is fragile: it moves
with tank1, which this step's pt_lna changed, so it goes in with a rerun of the detector at the five corners and
the next CI run.

Runs named build/x are exploration decks (the committed chain with a pt_phs variant, the corner's models by hand,
no signoff): AC trim searches (build/x/v*, g_*, o_*) and detector transients with the stack currents probed
(build/x/t*). Runs named build/a* and build/b0* are signoff sim runs of the benches.

### What sets am_lo against am_a, and what the pedestal follows
Seen: am_a 4.59 and 4.08 % at the fast corners, am_lo 4.24 and 4.33 % at the slow ones (CI). The signed figures
(build/x/v00_base, the same as CI's) give am_lo - am_a = 2.6 + 0.52 r %, r being the trim's residual in degrees
(lop against rf at 24.0 GHz less 90), at every corner: Ck's j w gives 1.7 %, the 1 mV that the VSS lead carries at
24 GHz about 1 % (the detector takes a and lop from ground), and tank2's own slope 0.52 % a degree of r. The CI
residuals sat near half a code (+2.3 to +2.9 deg, -2.2 at fast_hot), so am_lo - am_a was 3.9 to 4.1 % at four
corners: no tank1 placement passes both rows there. The pedestal is the stacks' own: the RF-on step of
i(XA2) - i(XB2) gives it all (build/x/t00_base, fast_hot). It falls 0.059 step a degree of r and half that a degree
of lon's mirror phase, and does not follow lon's amplitude (-0.5 to -2.3 % changed nothing beyond that rule,
build/x/t08_cct24, t09_cct33 against t01_c2dp at fast_hot). Its zero lies at r = +3.1 (typ), +4 (fast_cold), +4.9
(fast_hot), +1.4 (slow_hot) and -0.4 deg (slow_cold): the core's own null over the corners, which pt_phs can only
meet by where each corner's residual falls. So the pedestal wants r positive at the fast corners and am_lo wants
it negative at the slow ones, and the residuals must be placed per corner.

### Attempt 1: residuals placed by bank2's bit 4 (not kept)
Tried: bank1 scaled to 0.65 of its steps with bits 3 and 4 below binary and 9 fF of fixed MIM on a (so that tank1
moves with the cap corner as tank2 does), XCCT 1.64 pF (lop's tilt 0.4 % less), XC2D 21.9 fF, and bank2's bit 4
23.5 fF (3.907 um) so that the fast corners' codes (27, bit 4 on) sit 2.4 deg above the slow ones' (10). AC of the
chain gave am_a and am_lo within -1.8 to 1.7 % at the five corners (build/x/c1_cell). Seen: phs_trim monotonic 0
at every corner, lsb_min -15 to -24 MHz (build/a1_trim_typ, _fast_hot, _fast_cold, _slow_hot, _slow_cold).
Cause: bit 4's step fell below the sum of bits 0 to 3 (the 15 to 16 step). Fix: attempt 2; the detector was not run.

### Attempt 2: residuals placed by bit 4 and bit 0's switch (kept on branch phs3)
Tried: bank2's bit 4 24 fF (3.945 um, the 15 to 16 step kept at 50 to 170 MHz) and bit 0's switch 3.5 um instead of
2 um, whose off capacitance moves the even codes (typ 18, slow 10) against the odd (fast 27); XC2D 21.6 fF; bank1 bit
3 binary at 0.65, bit 4 0.77 of that, 9.2 fF fixed MIM on a; XCCT 1.64 pF. Seen (detector, build/a2_det_CORNER):
am_a 0.13, 0.95, 1.70, 0.35, 0.28 %; am_lo 1.58, 1.41, 0.76, 1.70, 1.70 %; pedestal 0.202, 0.208, 0.153, 0.088,
0.018 steps; step_cw 8.29, 12.6, 25.7, 2.03, 3.31 mV (typ, fast_hot, fast_cold, slow_hot, slow_cold). At reltol 1e-5
the pedestal reads 0.164 (typ) and 0.169 (fast_hot) (build/x/t30_r5). phs_trim at every corner
(build/a1b_trim_typ, build/a2_trim_CORNER): codes 18, 27, 27, 10, 10, residual +0.1 to +1.8 deg, monotonic, range
3.26 to 3.47 GHz, spare 4 to 13, LSB at the code 108.7 (typ), 90.5 (fast), 122 to 124 MHz (slow), phase move 8.4 to
8.9 deg, mirror within -1.3 deg and -1.3 %. Open: the placement holds the fast corners' residual 0.4 deg from the
next code, past which the pedestal at fast_hot jumps to about 0.45 step, and the margins are 0.3 % and 0.04 step;
any change of tank1 (pt_lna) or of the core's loading moves them, so the detector is to be rerun at the five corners
after such a change. The LSB at the fast corners' code fell from 99 to 90.5 MHz (the higher code) and the
alternate steps are 46 to 54 MHz against 83 to 86 before.
