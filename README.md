# PairedTank: 24 GHz binary-FSK wake receiver IP (IHP SG13G2)

PairedTank is a duty-cycled wake receiver for the body-worn hub of a wearable patch network. It decodes
binary FSK at 50 Mb/s, ±200 MHz about 24.0 GHz (mark 24.2 GHz, space 23.8 GHz), into CMOS bits on RXD,
from -50 dBm in range lp and -54 dBm in range hg, from 1.08 to 1.32 V and -20 to 85 C. It detects
frequency by quadrature FM detection: a coupled-resonator phase shifter gives 90 degrees at 24.0 GHz,
and a balanced pair of stacked NMOS dual-gate mixers multiplies the signal by its shifted copy (lop) and
by the copy's inverse (lon), so that if1p - if1n follows the frequency offset while the self-mixing terms
cancel. Every block is hand-written SPICE at transistor level on the IHP SG13G2 kit (npn13G2 in the LNA,
sg13_lv MOS elsewhere, cap_cmim, rppd, rhigh and rsil passives, coils written inline with their Q-15
series resistance), simulated in ngspice 45. The chain holds 108 transistors.

This is the second form of the design, the balanced detector. Nothing is drawn yet: every row is
simulated on the schematic, with estimated wire loads on the nets between blocks and on the RF nodes.

## Block diagram

```
 RFIN ─[pt_lna]─a─[pt_phs: tank1 ─Ck─ tank2 (differential lop/lon), one trim code]
 50 Ω  npn13G2 │  two stages                    │lop        │lon
 RANGE ─► x2   └─ DC block ─ rf ─────────┬──────┼───────────┼──────┐
 VSSA: LNA emitter return               ▼      ▼           ▼      │
                              ┌─────────── pt_core ─────────────────┐
                              │ stack A: rf × lop   stack B: rf × lon│
                              │ matched loads + common-mode loop     │
                              │ IF stage 1 on each side              │─if1p/if1n─[pt_lim]─► RXD
                              └───────────────▲──────────────────────┘        │ lim1, lim2
                                              └── srvp/srvn ─[pt_servo]◄──────┘
 EN ─[pt_oneshot]─ fast (0.2 us) ─► pt_servo, pt_core (bias filters bypassed)
 EN ─[pt_bias]─ a current to each block
```

## Results

Every row of the specification and the project's own rows, with the bench and figure that make it, at
each corner the run measured (one column a corner); a mismatch row gives its samples' span or its
statistic; the state is signoff's, from the run's report.json. Rows missed stand in signoff/pending with
their reasons; lna_stability is missed after five recorded attempts (docs/failures.md). The crossing
corners are in docs/crossings.md. Every figure is measured with 50 pH from VSS and from VSSA to ground
and 1 nH with 0.2 Ω on VDD, VDDD and VSSD (benches/supply.inc), the control pins driven from ideal sources
and RXD into 50 fF; the step and the noise margins depend on the 50 pH VSS return.

| row | bench.figure | limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | state |
|---|---|---|---|---|---|---|---|---|
| decode_lp | decode_lp.errors | <= 0 bits | 0 | 0 | 0 | 0 | 0 | met; at slow_hot the payload is decoded without error only in the transient, whose devices make no noise; it is not once the noise from .noise is counted: the worst payload bit lies 2.69 sigma from the decision level (noise_margin_lp, the CI run of 6a3e488), a bit error probability of about 4e-3 on that bit |
| decode_hg | decode_hg.errors | <= 0 bits | 0 | 0 | 0 | 0 | 0 | met; at slow_hot the payload is decoded without error only in the transient, whose devices make no noise; it is not once the noise from .noise is counted: the worst payload bit lies 2.34 sigma from the decision level (noise_margin_hg, the CI run of 6a3e488), a bit error probability of about 1e-2 on that bit |
| decode_lp_typ | decode_lp.errors | <= 0 bits | 0 |  |  |  |  | met |
| decode_hg_typ | decode_hg.errors | <= 0 bits | 0 |  |  |  |  | met |
| s11_hg | s11.s11_hg_db | <= -8 dB | -16.48 | -20.11 | -19.88 | -13.32 | -14.27 | met |
| s11_lp | s11.s11_lp_db | <= -6 dB | -14.91 | -19.35 | -16.51 | -12.27 | -13.23 | met |
| if_step | decode_lp.step_mv | >= 1 mV | 9.147 | 3.522 | 5.383 | 18.02 | 9.392 | met |
| offset_sigma (stretch) | offset.offset_mv | (sigma of 30 samples) mV | 0.3166 (sigma of 30 samples) |  |  |  |  | stretch, not judged |
| wake_lp | decode_lp.wake_us | <= 0.7 us | 0.4074 | 0.4101 | 0.4095 | 0.4058 | 0.4062 | met |
| wake_hg | decode_hg.wake_us | <= 0.7 us | 0.4074 | 0.41 | 0.4094 | 0.4058 | 0.4061 | met |
| pdn_current | pdn.idd_ua | <= 2 uA |  |  |  |  | 0.9473 | met |
| power_lp | decode_lp.power_mw | <= 6.0 mW | 5.432 |  |  |  |  | met |
| power_hg | decode_hg.power_mw | <= 9.6 mW | 8.748 |  |  |  |  | met |
| lna_stability | lna_stab.mu_min | >= 1 | 1.03 | 1.061 | 1.068 | 0.9776 | 0.9787 | missed |
| servo_pm_fast | servo_loop.pm_fast_deg | >= 45 deg | 62.74 | 74.97 | 70.96 | 45.95 | 60.88 | met |
| servo_pm_slow | servo_loop.pm_slow_deg | >= 45 deg | 85.52 | 87.1 | 86.4 | 83.16 | 85.23 | met |
| bias_startup | startup.settle_us | <= 0.3 us | 0.03438 | 0.0399 | 0.04045 | 0.03 | 0.02952 | met |
| model_fit | model.err_pct | <= 10 % |  |  |  |  |  | missed |
| decode_hg60 (stretch) | decode_hg60.errors | <= 0 bits | 0 |  |  |  |  | stretch, not judged |
| lna_nf (stretch) | lna_nf.nf_db | <= 6 dB | 3.558 | 4.415 | 3.507 | 2.883 | 3.694 | stretch, not judged |
| step_check_step | step_check.step_err_pct | <= 3 % | 0.1209 |  |  | 1.013 |  | met |
| step_check_centre | step_check.centre_shift_hs | <= 0.1 half steps | 0.07276 |  |  | 0.08534 |  | met |
| step_typ | decode_lp.step_mv | >= 6 mV | 9.147 |  |  |  |  | met |
| step_cw | cw_step.step_cw_mv | >= 3 mV | 8.972 | 3.418 | 5.099 | 17.88 | 9.408 | met |
| step_cw_typ | cw_step.step_cw_mv | >= 3 mV | 8.972 |  |  |  |  | met |
| noise_margin_lp | decode_lp.noise_margin_sigma | >= 5 sigma | 6.611 | 2.686 | 4.664 | 12.99 | 6.518 | missed |
| noise_margin_hg | decode_hg.noise_margin_sigma | >= 5 sigma | 7.312 | 2.336 | 5.372 | 15.9 | 6.901 | missed |
| pedestal | detector.pedestal_steps | <= 2 steps | 0.05297 | 0.07672 | 0.1896 | 0.1035 | 0.4383 | met |
| late_carrier_pedestal | detector.pedestal_steps | <= 0.25 steps | 0.05297 | 0.07672 | 0.1896 | 0.1035 | 0.4383 | missed |
| am_a | detector.am_a_pct | <= 2 % | 1.754 | 0.3691 | 0.1596 | 3.922 | 3.761 | missed |
| am_lo | detector.am_lo_pct | <= 2 % | 2.128 | 3.735 | 3.962 | 0.03536 | 2.22 | missed |
| trim_spare_lp | decode_lp.trim_spare | >= 2 codes | 14 | 7 | 7 | 8 | 7 | met |
| decode_late_typ | decode_late.errors | <= 0 bits | 0 |  |  |  |  | met |
| decode_strong_typ | decode_strong.errors | <= 0 bits | 0 |  |  |  |  | met |
| wake_offset | wake_offset.resid_040_hs | <= 0.2 half steps | 0.158 | 0.1888 | 0.05435 | 0.2061 | 0.2688 | missed |
| servo_range_p | servo_range.range_p_hs | <= 0.2 half steps | 0.07936 | 0.02951 | 0.01602 | 0.1226 | 0.2097 | missed |
| servo_range_m | servo_range.range_m_hs | <= 0.2 half steps | 0.1025 | 0.1821 | 0.1574 | 0.05569 | 0.05793 | met |
| lna_settle | startup.lna_settle_ns | <= 50 ns | 17.28 to 18.53, 30 samples |  |  |  |  | met |
| lna_settle_nominal | startup.lna_settle_ns | <= 50 ns | 17.73 | 30.8 | 23.83 | 19.93 | 18.32 | met |
| balance_sigma | core_balance.balance_ua | <= 8 (sigma of 30 samples) uA | 6.877 (sigma of 30 samples) |  |  |  |  | met |

Figures from the CI run of commit 6a3e488 in a clean clone (.ci/run, 2026-12-23 18:16, 72 minutes, SIGNOFF OPEN); generated by `python3 -m ptrx.report` from its spec/values.csv, states from its report.json, notes from docs/results_notes.toml.

step_check prints each mean as it is measured and benches/post/step_check.py compares them (in the CI
run of 4b3a64a a mean kept in an ngspice control variable came back as garbage, docs/failures.md).

### Beyond the rows: -60 dBm in hg at every corner, and -40 dBm in lp

`make corners RANGE=hg PIN=-60` (decode_hg at -60 dBm, the stretch row decode_hg60's input, which that row
judges at typ only) on commit 4a20f95, build/corners_hg, 1264 s for the five corners side by side:

| corner | payload errors | wake_us | step_mv | noise_margin_sigma | trim code | power_mw |
|---|---|---|---|---|---|---|
| typ | 0 | 0.408 | 2.61 | 1.86 | 14 | 8.76 |
| slow_hot | 0 | 0.413 | 0.83 | 0.51 | 7 | 8.27 |
| slow_cold | 0 | 0.411 | 1.60 | 1.40 | 7 | 5.81 |
| fast_cold | 0 | 0.406 | 5.68 | 3.88 | 23 | 9.14 |
| fast_hot | 1 (missed) | no wake (99) | 2.55 | 1.73 | 24 | 13.06 |

At -60 dBm the stretch figure holds at four corners and misses at fast_hot by one payload bit; the noise
margin is under 5 sigma at every corner there, as the step is a quarter of -50 dBm's. decode_lp at
-40 dBm at typ (second review, case 4: a strong input in lp; build/strong_lp40, commit 4a20f95): 0 payload
errors, wake 0.407 us, step 73.7 mV.

## Set-up

    make typ        # the main job: trim search, then wake and decode from enable at typical (RANGE=lp PIN=-50)
    make test       # pytest on the measurements (ptrx/), signals with known answers

`make typ RANGE=hg PIN=-54`, `make corners RANGE=.. PIN=..` (the five corners), `make wake` (wake, ready
and servo-error figures and build/wake.png), `make stimulus` (regenerates benches/stim from
ptrx.stimulus) and `make crossings` (each block's shortest bench at the crossing corners, docs/crossings.md;
not in CI) are the other verbs. The later steps' targets (layout, extract, model, sweep, datasheet)
stop with a message that they are not built yet. The first `make` builds a Python environment in
build/venv from requirements.txt.

## Sign-off

The project needs `signoff`, the sign-off tool on this machine: `signoff run signoff/pairedtank.toml`
(what `make signoff` and CI run) simulates every bench at every corner the rows ask for, runs the
planted faults, and judges the rows of the specification, which signoff/pairedtank.limits.toml holds as
an unchanged copy of the locked limits, beside the project's own rows in signoff/pairedtank.toml. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, which CI prints: each row not met at some corner, and
each cell, bench or fault not built yet, with its reason.

CI (.ci/run) installs what it uses, runs `make test` and `make signoff`, prints the pending list and
fails on SIGNOFF FAIL or ERROR.

## Pins of the top cell pt_rx (cells/pt_rx.spice, in this order)

| pin | what |
|---|---|
| VDD | 1.08 to 1.32 V: LNA, mixer, IF, servo, bias |
| VDDD | same range, the limiter's CMOS output stage alone |
| VSS | ground of everything but the LNA's first emitter and the output stage; a bump of its own, every figure with 50 pH from VSS to ground, which the detector's step leans on |
| VSSA | the LNA's first-stage emitter return and its input network, a bump of its own |
| VSSD | ground of the limiter's CMOS output stage, paired with VDDD |
| RFIN | 50 Ω input, DC-blocked inside |
| EN | CMOS; low is power-down. Drive it as an edge of 10 ns or less with VDD already up, and hold it low at least 1.5 us before it rises again: pt_oneshot's fast phase is then within 1.3 % of a first enable's at the five corners (build/en_relow). A shorter power-down or a slower rise shortens or skips the fast phase: after 0.1 us low there is none at the slow corners, and with a 1 us rise, or EN tied to VDD while VDD ramps, none at any corner. The wake row (0.7 us) is measured after a full fast phase; without one the wake can exceed 0.7 us (not measured here) |
| RANGE | CMOS; 0 = lp, 1 = hg (LNA bias doubled) |
| TRIM4..TRIM0 | CMOS, binary code of the phase shifter's trim banks |
| RXD | CMOS on VDDD; 1 = mark |

## Blocks (one leaf cell a file in cells/)

Currents at typical, 1.2 V, range lp, from the operating points of the runs named.

| cell | what it is | transistors | current | run |
|---|---|---|---|---|
| pt_bias | beta-multiplier constant-gm core, start-up kicked from EN, one output mirror a block | 12 MOS | 59 uA | startup, build/t_startup |
| pt_oneshot | RC one-shot holding fast high for 0.17 to 0.23 us after EN rises, when EN has been low at least 1.5 us (0.169 to 0.226 us over the corners); with EN low, XCT empties through XPL only to about \|Vtp\| and then through XRT, so a shorter power-down starts the timing ramp part-way up (0.3 us low: 0.076 to 0.17 us) | 7 MOS | none after fast | startup, build/su_*; EN dropped and raised again, build/en_relow |
| pt_lna | two npn13G2 common-emitter stages, the first on VSSA into 100 Ω, the second into tank1 with its Cmu neutralised by a winding on tank1's coil; class-AB bias loop that holds the first emitter's sense at a difference of two Vbe (VT ln 4 in lp, VT ln 16 in hg), so that gm holds over temperature and pt_bias's spread; RC start-up from EN | 5 npn, 11 MOS | 4.52 mA supply at the operating point (lp) | s11, build/r1_s11t of the rf3 worktree |
| pt_phs | Ck from a into tank2, a differential resonator of two coupled coils (K 0.7) with lop and lon; a DC-blocked copy of a is rf; 5-bit banks on tank1 and, differentially, on tank2 | 9 MOS (switches) | none | phs_trim, build/t_phs_trim |
| pt_core | balanced detector: two 12 um by 0.18 um dual-gate stacks on rf, lop and lon, PMOS loads over 300 Ω with a common-mode loop on their shared gate, a 10 kΩ transimpedance stage each side; vrf, vlo and the load gate filtered, the filters bypassed while fast | 26 MOS | 1.01 mA | core_dc, build/t_core_dc |
| pt_lim | differential limiter on if1p - if1n, then an inverter on VDDD/VSSD | 18 MOS | 0.36 mA + 13 uA | lim, build/t_lim |
| pt_servo | gm-C integrator on lim1 (fast phase, tapered) and lim2 (slow phase) into a differential current at srvp/srvn; vr at a diode's gate; the fast pair cut off in the slow phase | 20 MOS | 0.11 mA | wake_offset less core and lim, build/f_wake_offset_typ of the if3 worktree |

Transistor count of the chain: 12 + 7 + 16 + 9 + 26 + 18 + 20 = 108 (plan: at most 110).

## Simulating the RF chain

Every RF transient (decode_*, detector, cw_step, step_check, pdn) runs method=trap with reltol 1e-4 set
in its deck, at a maximum step h = 1 ps, with its source pre-warped for that step by ptrx.stimulus
(benches/stim, generated; a tone of frequency f runs at atan(π f h)/(π h), so that the trapezoidal
rule hears it at f; mark and space each). Only startup runs gear, said in its deck (a slow bench that
reads a settled branch current).

h was chosen by step_check, the chain's CW step (24.2 against 23.8 GHz, servo held) at h and h/4, each
at reltol 1e-4 and 1e-5:

| h | corner | step at h, 1e-4 / 1e-5 (mV) | step at h/4, 1e-4 / 1e-5 (mV) | worse step error | worse centre shift | run |
|---|---|---|---|---|---|---|
| 1 ps | typ | 8.04 / 8.06 | 8.09 / 8.13 | 0.89 % | 0.079 half step | build/scp_typ |
| 1 ps | fast_cold | 23.41 / 23.53 | 23.39 / 23.41 | 0.53 % | 0.084 half step | build/scp_fast_cold |
| 2 ps | typ | 8.04 / 7.72 | 8.14 / 8.12 | 4.97 % | 0.71 half step | build/h2_sc_typ |
| 2 ps | fast_cold | 23.36 / 23.44 | no value / 23.38 | no value | 0.20 half step at 1e-4 | build/h2_sc_fc |

The limits are 3 % and 0.1 half step (rows step_check_step and step_check_centre). At 2 ps the
pre-warp is 180 MHz, and wherever the step control shortens the step below h (most of the time at
1e-5) the tone stands that far off its frequency, so the centre moves; at 1 ps the pre-warp is 45 MHz.
The decode runs decode without error at 2 ps too (build/h2_dlp, build/h2_dhg, build/h2_dlp_sh,
build/h2_dhg_sh), but 1 ps is the step that step_check shows.

## Run times (single thread, one ngspice run each)

From each run's start and end on this machine (8 cores), with other runs beside it as named.

| bench | run time | run |
|---|---|---|
| decode_lp | 20.8 min at typ (1247 s: trim search and .noise about a minute, then 0.65 us at 1 ps), two to nine runs beside it | build/dlp1 |
| decode_hg60 | 26.5 min (1591 s; decode_hg and the other decode benches run the same deck) | build/dhg60 |
| decode_lp, decode_hg at 2 ps (not used) | 15 min, eight side by side | build/h2_dlp, build/h2_dhg |
| step_check | 21 min at typ (1256 s) and at fast_cold (1275 s), each with one other run beside it | build/scp_typ, build/scp_fast_cold |
| detector | 4.9 min (290 s at slow_cold, 298 s at slow_hot, five beside) | build/det_slow_cold, build/det_slow_hot |
| cw_step | 2.2 min (132 s) | build/cw_typ |
| pdn (fast_hot) | 82 s | build/fault_no_lna_pdn_fh (the same deck on the fault copy); 56 s at 2 ps (build/h2_pdn_fh) |
| core_dc | 95 s | build/t_core_dc |
| phs_trim | 35 s | build/t_phs_trim |
| wake_offset | 25 s | build/t_wake_offset |
| lna_stab | 20 s | build/t_lna_stab |
| startup | 16 s a sample (the row lna_settle runs 30) | build/t_startup |
| s11 | 16 s | build/t_s11 |
| lna_nf | 16 s | build/t_lna_nf |
| servo_loop | 6 s | build/t_servo_loop |
| offset | 5 s a sample, 30 samples | build/t_offset |
| lim | 3 s | build/t_lim |
| servo_range | 2 s | build/sr_m2 |
| decode_lp, decode_hg at slow_hot | 21.2 and 22.0 min (1272 s, 1318 s), side by side with up to six helpers' runs | build/m2_decode_lp_sh, build/m2_decode_hg_sh |
| decode_hg at -60 dBm, five corners side by side (`make corners RANGE=hg PIN=-60`) | 21.1 min for all five (1264 s) | build/corners_hg |
| the crossings (`make crossings`: nine benches at nine corners, six side by side) | 10.3 min (620 s) | build/signoff/pairedtank_crossings (run 3) |
| core_balance | 2 s a sample, 30 samples | build/t_core_balance |

CI: the run of commit 6a3e488 in a clean clone (.ci/run with an empty environment and no HOME) took
72 minutes on 8 cores, 4196 s of it in the specification's rows, against the plan's 75-minute limit (aim 45);
its verdict is SIGNOFF OPEN (everything that failed is on signoff/pending). For its first 35 minutes two
helpers' ngspice runs shared the cores (load 9 to 10), and the ten decode runs of the first wave took 32
minutes against 22 in the run of 05b8c32, which took 52 minutes alone. signoff started the runs in the
order of the rows: the ten decode runs first, step_check's two behind them.

## Documents

- docs/review.md: each finding of the design review, both rounds, with the run or test that answers it
  and its state.
- docs/crossings.md: the crossing corners, their run and what was mended or listed.
- docs/results_notes.toml: the notes that the Results table prints after a row's state.
- docs/failures.md: each design failure met, with its cause and fix, and the attempts at missed limits.
- docs/plots: wake and decode at typical in range lp (wake_lp.png, from build/dlp1), the servo's loop gain
  and wake (servo_loop.png, servo_wake.png), each made by `python3 -m ptrx.plots` from the run its title
  names.
- The reference thesis, "24 GHz Receiver Design", is the technique's source (quadrature FM detection
  with a coupled-resonator phase shifter and a dual-gate mixer).
