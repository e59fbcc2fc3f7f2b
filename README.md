# PairedTank: 24 GHz binary-FSK wake receiver IP (IHP SG13G2)

PairedTank is a duty-cycled wake receiver for the body-worn hub of a wearable patch network. It decodes
binary FSK at 50 Mb/s, ±200 MHz about 24.0 GHz (mark 24.2 GHz, space 23.8 GHz), into CMOS bits on RXD,
from -50 dBm in range lp and -54 dBm in range hg, from 1.08 to 1.32 V and -20 to 85 C. It detects
frequency by quadrature FM detection: a coupled-resonator phase shifter gives 90 degrees at 24.0 GHz and
a stacked NMOS dual-gate mixer multiplies the signal by its shifted copy. Every block is hand-written
SPICE at transistor level on the IHP SG13G2 kit (npn13G2 in the LNA, sg13_lv MOS elsewhere, cap_cmim and
rppd passives, coils written inline with their Q-15 series resistance), simulated in ngspice 45.

This is the first cut: every block exists at transistor level and the chain is simulated once from
enable; nothing is drawn yet. The table below says honestly where each row of the specification stands.

## Block diagram

```
 RFIN ──[pt_lna]──a──[pt_phs: tank1 ──Ck── tank2, both trimmed by one code]──lo──┐
 50 Ω    npn13G2 CE  │   (tank1 is the LNA's load)                                │ upper gate
 RANGE ──► bias x2   └──── DC block ──────────────────────────rf─────────────────┤ lower gate
 TRIM[4:0] ─────────────────► pt_phs                                               ▼
                                     ┌─────────────── pt_core ───────────────────────┐
                                     │ dual-gate mixer ──► IF stage 1 (resistive fb) │──if1──[pt_lim]──► RXD
                                     └──────────────────────▲────────────────────────┘       │ lim2
                                                            └── srv ──[pt_servo]◄────────────┘
 EN ──[pt_oneshot]── fast (0.2 us) ──► pt_servo          EN ──[pt_bias]── currents to every block
```

Top cell `pt_rx` (cells/pt_rx.spice): VDD VDDD VSS VSSD RFIN EN RANGE TRIM4..TRIM0 RXD. One leaf block a
file in cells/: pt_bias, pt_oneshot, pt_lna, pt_phs, pt_core, pt_lim, pt_servo.

## Results

RESULTS-TABLE

## Set-up

    make typ        # the main job: trim search, then wake and decode from enable at typical (RANGE=lp PIN=-50)
    make test       # pytest on the measurements (ptrx/), signals with known answers

`make typ RANGE=hg PIN=-54`, `make corners RANGE=.. PIN=..` (the five corners), `make wake` (wake, ready and
servo-error figures and build/wake.png), `make signoff`. The later steps' targets (layout, extract, model,
sweep, datasheet) stop with a message that they are not built yet. The first `make` builds a Python
environment in build/venv from requirements.txt.

## Sign-off

The project needs `signoff`, the sign-off tool on this machine: `signoff run signoff/pairedtank.toml`
(what `make signoff` and CI run) simulates every bench at every corner the rows ask for and judges the
rows of the specification, which signoff/pairedtank.limits.toml holds as an unchanged copy of the locked
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which CI prints: each row not met at some
corner, and each cell, bench or fault not built yet, with its reason.

## Run times (single thread, one ngspice run, at typ unless named)

Measured from each run's deck and log times on this machine (8 cores, other runs beside them), in the
runs named; the decode benches first, as the design review asks (R12).

| bench | run time | run |
|---|---|---|
| decode_lp | 41 min (trim search and noise about 50 s, then 0.70 us of transient at a 1 ps maximum step: about 700,000 time points, 2.5 Newton iterations each, 1.5 ms a iteration for 149 sg13_lv transistors) | build/dec_lp |
| decode_hg | 41 min | build/dec_hg |
| decode_hg60 | about 41 min (the same deck at -60 dBm) | not run apart; CI |
| pdn (fast_hot) | 22 min (300 ns at a 5 ps maximum step with RF on) | build/pdn_fh |
| detector | 6 to 6.5 min (160 ns at 1 ps) | build/det_typ, build/c_det |
| startup | 37 s | build/c_startup |
| offset | 16 s a mismatch sample, 30 samples | build/t_offset |
| lim | 15 s | build/t_lim |
| phs_trim | 10 s | build/p1 |
| s11 | 9 s | build/c_s11 |
| lna_stab | 8 s | build/c_lna_stab |
| lna_nf | 7 s | build/c_lna_nf |
| servo_loop | 5 s | build/c_servo_loop |
| wake_if (no row uses it) | 68 s | build/w6 |
| core_dc (no row uses it) | about 70 s | build/dev_core2 |

CI: the fifteen decode runs (three decode benches at five corners) alone are about 615 minutes of one
thread, so CI cannot finish under the 60-minute aim on 8 cores with this design: two waves of decode
runs take about 85 minutes. CI-TIME The cost is the 1 ps step that the plan requires (R12) times the
PSP model's 10 us an evaluation: fewer transistors in the chain is the way to a shorter CI.

## Documents

- docs/review.md: each finding of the design review with the run that answers it and its state; the
  second review's cases.
- docs/failures.md: each design failure met, with its cause and fix.
