# Review table

Each finding of the design review of the plan ("Design review of the plan", PairedTank shared documents,
both rounds), the bench or test that answers it in this project, and its state now. A state names the
run behind it. "CI" is the sign-off run `signoff run signoff/pairedtank.toml` of .ci/run, whose figures
are in the README's table; runs named build/... are single-bench runs of `signoff sim` at the corners
given, on the design as committed unless the run's note in docs/failures.md says otherwise.

## First round (R1 to R12)

| id | finding (short) | answered by | state |
|---|---|---|---|
| R1 | servo state at packet 1: pedestal, taper, adverse alignment | detector prints pedestal_steps (rows pedestal, 2 steps, and late_carrier_pedestal, 0.25 step); decode_lp/hg print servo_err_hs, errors and wake_us at every corner; the beacon keeps the adverse alignment; wake_offset injects +-3 sigma of the open-loop balance (row wake_offset, 0.2 half step at 0.40 us) | open: wake_offset 0.158 typ, 0.189 slow_hot, 0.054 slow_cold, 0.206 fast_cold, 0.269 fast_hot (build/wo_m1, after pt_servo's vr diode and pt_core's pg kick); pedestal 0.053 to 0.19 step, 0.438 at fast_hot (build/pre_detector); decode_lp and decode_hg keep servo_err_hs under 0.35 half step at slow_hot (build/m2_decode_*_sh); pt_servo's attempt 3 on branch if3, not yet in main, gives wake_offset 0.077 to 0.172 (docs/failures.md) |
| R2 | amplitude turned into a false step | detector prints am_a_pct, am_lo_pct; phs_trim prints them from AC (rows am_a, am_lo: 2 %) | open: am_a 3.92 and 3.76 % at the fast corners, am_lo 2.1 to 4.0 % at four corners (build/pre_detector); the crossings the same (docs/crossings.md); pt_phs's attempt 2 on branch phs3, not yet in main, met both and the pedestal on the cells before this step's pt_lna change (docs/failures.md) |
| R3 | trim range and LSB | every chain bench prints trim_code, trim_spare, trim_dev_deg; row trim_spare_lp (>= 2); phs_trim prints range, LSB and monotonicity | answered at the schematic: codes 7 (slow corners), 14 (typ), 23 and 24 (fast corners), spare 7 to 14; range 3.23 to 3.43 GHz, monotonic (build/c_phs_trim_*); LSB 109 MHz mean at typ (build/t_phs_trim); extracted core not built |
| R4 | a zero-current bias passes benches unearned | benches/bias_check.inc after every operating point (ibias_ua, an error outside +-10 % of the corner's nominal); startup measures preset to 99, the ramp timed from 95 % of VDD; fault no_startup must fail bias_startup | answered: 9.60 uA at typ (every bench's log); the fault, regenerated for the present pt_bias, leaves settle_us at 1.87 us at typ and 99 at slow_cold (build/fault_no_startup_typ, build/fault_no_startup_slow_cold) |
| R5 | decoupling leaks in power-down | cap_cmim only; pdn at fast_hot; fault no_lna_pdn must fail pdn_current | answered: idd_ua 1.049 uA at fast_hot (build/pdn_fh); the fault (the LNA's power-down clamp dropped) gives 8171 uA (build/fault_no_lna_pdn_fh) |
| R6 | ideal VSS hides the reference design's failure | VSSD with VDDD for the output stage, VSSA for the LNA; benches/supply.inc (1 nH and 0.2 ohm on VDD, VDDD, VSSD; 50 pH on VSS and VSSA) in every chain bench | answered in every chain bench |
| R7 | servo_loop broken at DC | servo_loop: Middlebrook injection with the loop closed at DC, fast from a bench source | answered: pm_fast 46 to 74 degrees, pm_slow 83 to 87 degrees over the corners (build/c_servo_loop_*); the slow crossover spreads 103 to 514 kHz against 200 kHz +-30 % (pending: servo-slow-crossover) |
| R8 | the model law cannot reach 10 % | model bench (a later step) | not built (pending: model_fit, model-pt_rx) |
| R9 | offset bench cannot see the decision offset | offset: operating point, servo held, a swept current into srv until RXD trips; 30 mismatch samples | answered: sigma 0.364 mV over 30 samples at typ (CI run of 4b3a64a); over the plan's 0.3 mV (pending: offset-sigma-budget) |
| R10 | lna_stab cannot reach mu >= 1 on an ideal choke | lna_stab: port 2 at node a with tank1 in place, both ranges | open after five recorded attempts: mu_min 1.030 typ, 1.061 and 1.068 at the slow corners, 0.978 and 0.979 at the fast corners (build/pre_lna_stab), after the two-Vbe bias; 0.971 to 1.076 at the crossings (docs/crossings.md) |
| R11 | step > 4 sigma only at typical | decode_lp step_mv at every corner; offset; goal step_over_offset_sigma; the servo senses lim2 in its slow phase | answered for the goal: the least CW step is 3.39 mV at slow_hot (build/pre_detector), 3.51 mV in decode (build/m2_decode_lp_sh), against 4 x 0.317 mV of offset sigma (build/f_offset_typ of the if3 worktree) |
| R12 | decode run time; 1 ps step | decode decks at a 1 ps maximum step save only RXD, if1p, if1n and supply currents; the run times are in the README | measured: see R19 |

## Second round (R13 to R21)

| id | finding (short) | answered by | state |
|---|---|---|---|
| R13 | the RF transients did not show the circuit (gear, reltol 1e-3) | every RF deck sets method=trap and reltol=1e-4 (tests/test_stimulus.py checks the decks); the source pre-warped for the deck's step (test: 24.0 GHz at 2 ps is 23.8205 GHz); step_check at h and h/4, reltol 1e-4 and 1e-5, typ and fast_cold (rows step_check_step, step_check_centre) | answered: h = 1 ps, 0.89 % and 0.079 half step at typ, 0.53 % and 0.084 half step at fast_cold (build/scp_typ, build/scp_fast_cold); 2 ps moved the centre by 0.71 half step (build/h2_sc_typ), so it is not used (README, docs/failures.md) |
| R14 | if1 noise of 14.8 mV rms against a 2.7 mV step | balanced detector; vrf, vlo and the load gate filtered, bypassed while fast; decode_* print if1_noise_mv and noise_margin_sigma (rows noise_margin_lp, noise_margin_hg) | answered at typ: 0.628 mV rms against an 8.2 mV step, 5.9 sigma lp and 7.0 hg (CI run of 4b3a64a); open at the slow corners: 1.5 sigma lp and 1.9 hg at slow_hot, where the step falls fourfold (build/h2_dlp_sh, build/h2_dhg_sh) |
| R15 | the single stack rectifies more than it mixes | two stacks on antiphase LO, lower FETs in triode (K12 5.6 mA/V2 a stack at typ, core_dc, build/t_core_dc); detector's pedestal (row late_carrier_pedestal); decode_late (row decode_late_typ) | pedestal 0.054 step at typ, 0.44 step at fast_hot (CI run of 4b3a64a, open there); decode_late decodes its one late packet at typ (CI run of 4b3a64a) |
| R16 | mu below 1 through the shared paddle | VSSA pin for the first stage's emitter and input network; stage 2 on VSS, neutralised; lna_stab and s11 print the gain to a at every corner | S11 -12.9 to -24.1 dB over the corners and ranges, gain to a 27.5 to 35.4 dB lp and 32.1 to 39.6 dB hg (build/c_s11_*); mu as R10 |
| R17 | no loop holds the two sides' common mode | common-mode loop from the mean of if1p and if1n to the loads' shared gate, its filter bypassed while fast; balance_sigma (30 samples); decode_strong (hg, -40 dBm) | balance sigma 6.88 uA at typ, 5.42 to 8.33 uA over the corners (core_balance, 30 samples a corner, build/cb_*30; 8.33 at fast_cold is over the plan's 8, pending balance-sigma-corners); the servo covers 5 sigma each way at every corner within 0.21 half step (servo_range, build/pre_servo_range; 0.210 at fast_hot pending); decode_lp at -40 dBm decodes at typ (build/strong_lp40) |
| R18 | the 5-sigma noise row cannot close at the corners | noise rows at every corner; lop and lon stepped up passively (phs_trim prints lop_over_rf) | open: lop_over_rf 0.54 at typ against 2.5 (build/t_phs_trim; pending: lop-step-up), the step carried by the LNA's gain instead; the margin holds at typ and fails at the slow corners (R14) |
| R19 | decode and CI times were half the real cost | decode runs of 0.65 us at 1 ps; faults on short benches (cw_step, startup, pdn); step_check's rows first | decode_lp 20.8 minutes at typ (build/dlp1); CI 50 minutes on 8 cores (CI run of 4b3a64a); each bench's time is in the README |
| R20 | a servo through the load-gate filter | pt_servo injects a differential current at srvp/srvn, the IF inputs | answered: pm_slow 83 to 87 degrees over the corners (build/c_servo_loop_*) |
| R21 | the LNA start-up released at its own regulation point | start-up gated by a short RC from EN; class-AB output stage; startup prints lna_settle_ns (row lna_settle, 30 samples at typ) | answered: lna_settle 17.3 to 18.5 ns over 30 samples at typ (build/r1_su30 of the rf3 worktree), nominal 16.8 to 36.4 ns over the five corners and the crossings (row lna_settle_nominal; docs/crossings.md) |

## The first cut's measured faults (issue "Balanced detector and an accurate RF transient")

| fault | answered by | state |
|---|---|---|
| simulation: gear, reltol 1e-3, no pre-warp | R13 | answered |
| noise: 46 % from the replica that sets vrf, 44 % from the bias chain and load | R14: no replica in pt_core; vrf, vlo, pg filtered to 9 to 40 kHz | answered at typ (0.63 mV rms) |
| mixing: K11 19 against K12 1.5 mA/V2 | R15: balanced stacks, lower FETs in triode | answered: pedestal 0.054 step at typ (CI run of 4b3a64a) |
| LNA: its own 50 pH return cost 5 to 8 dB of gain | a second stage, neutralised by a winding on tank1's coil | answered for gain (31.7 dB lp, 36.0 dB hg at typ, build/c_s11_typ); mu open at the fast corners (R10) |

## Second review (issue "Cases from a second review of the plan")

| case | run | state |
|---|---|---|
| 1. the fast phase cannot remove the mixer's mismatch offset | core_balance (30 samples), wake_offset (+-3 sigma injected, no RF) | balance sigma per corner (R17); wake_offset within 0.2 half step at typ and the slow corners, not at the fast corners (R1); servo_range covers 5 sigma except 0.210 half step at fast_hot; a decode run with the injection is not built (pending: case1-mismatch-decode) |
| 2. decode proved only with a carrier before enable | decode_late (row decode_late_typ), detector (row late_carrier_pedestal) | decode_late decodes at typ (CI run of 4b3a64a); pedestal open at fast_hot |
| 3. mixer and IF noise not budgeted | decode_* (.noise at if1p - if1n; rows noise_margin_lp, noise_margin_hg) | R14 |
| 4. strong signals overload the servo | decode_strong (hg, -40 dBm, row decode_strong_typ) | decodes at typ: hg at -40 dBm (decode_strong, CI) and lp at -40 dBm (build/strong_lp40, commit 4a20f95: 0 errors, step 73.7 mV) |
| 5. worst payload and alignment; the model lacks the servo | the model (a later step) | not built (pending: model-pt_rx) |

## Every corner and the crossings (issue "Every corner and the mismatch row closed, and the crossings run")

| item | run | state |
|---|---|---|
| the crossing corners (ss with bcs, ff with wcs, ff at 1.08 V, sf and fs) on each block's shortest bench | `make crossings` (crossings/pairedtank_crossings.toml), run 3 | docs/crossings.md: 13 of 20 rows met at every crossing corner; the LNA's start-up mended (row lna_settle_nominal); servo range and wake listed (crossings-servo-range, crossings-wake-offset) |
| the servo's range against nominal plus 5 sigma at every corner | servo_range (rows servo_range_p, servo_range_m) | met within 0.2 half step but for 0.210 at fast_hot (build/pre_servo_range) |
| decode_hg at -60 dBm at every corner | `make corners RANGE=hg PIN=-60` (build/corners_hg, commit 4a20f95) | 0 errors at four corners, 1 at fast_hot (README) |

## Documents (issue "Documents: decode at slow_hot counts no noise, the network behind the figures, and the least power-down time")

| finding | answered by | state |
|---|---|---|
| noiseless decode at slow_hot; supply network unstated; EN's least low time | README notes and pin table; pending decode-slow-hot-noise; EN dropped and raised, build/en_relow | documented: EN low at least 1.5 us, edge within 10 ns |
