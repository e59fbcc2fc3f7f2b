# Review table

Each finding of the design review of the plan ("Design review of the plan", PairedTank shared documents),
the bench or test that answers it in this project, and its state now. A state names the run behind it.
Runs named "CI" are the sign-off run `signoff run signoff/pairedtank.toml` of .ci/run (its figures are in
the README's table); runs named build/... are single-bench runs of `signoff sim` at the corners given.

| id | finding (short) | answered by | state |
|---|---|---|---|
| R1 | servo state at packet 1: pedestal, taper, adverse alignment | detector prints pedestal_steps (row pedestal, the plan's 2-step budget); decode_lp/hg print servo_err_hs, errors, wake_us at every corner; the beacon keeps the adverse alignment | open: pedestal 1.1 steps at typ, 3.5 at fast_hot (detector, build/det_typ, build/c_det); servo_err_hs -2.3 (lp) and +3.6 (hg) half steps at 0.40 us at typ, 6 and 1 payload errors (build/dec_lp, build/dec_hg): the servo's state wanders after the fast phase (docs/failures.md); the model's alignment sweep is not built |
| R2 | amplitude turned into a false step | detector prints am_a_pct, am_lo_pct and step_cw_mv at every corner (rows am_a, am_lo: 2 %) | open: am_a 3.2 % and am_lo 1.6 % at typ, up to 9.0 % and 11 % at slow_cold (detector, build/det_typ, build/c_det); step_cw_mv 1.7 (slow_hot) to 6.6 (slow_cold); both tanks share one trimmed code; extracted core not built |
| R3 | trim range and LSB | decode_* and every chain bench print trim_code, trim_spare and trim_dev_deg; row trim_spare_lp (>= 2) | answered at the schematic: codes 7 (slow corners), 16 (typ), 29 (fast corners), spare 2 to 15, deviation <= 2.3 degrees (s11 bench, build/c_s11, five corners); LSB 81 to 125 MHz over the range (phs_trim, RF block); extracted core not built |
| R4 | a zero-current bias passes benches unearned | benches/bias_check.inc after every operating point: prints ibias_ua and quits outside +-10% of the corner's nominal; startup measures preset to 99, ramp timed from 95% of VDD; fault tests/faults/no_startup.patch must fail bias_startup | answered: every operating-point bench prints ibias_ua (9.83 uA at typ); the fault runs in CI |
| R5 | decoupling leaks in power-down | decoupling is cap_cmim only in every cell (no MOS capacitor); pdn at fast_hot; fault tests/faults/no_lna_pdn.patch must fail pdn_current | answered: idd_ua 1.155 uA at fast_hot (pdn, build/pdn_fh); the planted fault is not caught, as the bias source is already off in power-down (a listed miss, docs/failures.md) |
| R6 | ideal VSS hides the reference design's failure | VSSD pin on the limiter's output stage; benches/supply.inc (1 nH and 0.2 ohm on VDD, VDDD, VSSD; 50 pH on VSS) in every chain bench | answered in every chain bench; the paddle is what limits mu (R10) |
| R7 | servo_loop broken at DC | servo_loop: Middlebrook injection at srv with the loop closed at DC, fast from a bench source, high then low | answered: pm_fast 61 to 111 degrees, pm_slow 85 to 103 degrees over the five corners (build/c_servo_loop); fc_slow is 1.8 kHz at slow_cold and 396 kHz at fast_hot, outside 200 kHz +-30% (open) |
| R8 | the model law cannot reach 10% | model bench (a later step) | not built: pending |
| R9 | offset bench cannot see the decision offset | offset: operating point with the servo closed, srv held, a swept current into srv until RXD trips; 30 mismatch samples | open: 23 of 30 samples saturate the servo (the core's load/stack mismatch, sigma 39 uA); the 7 that trip give -0.71 to 12.2 mV (CI run); pending |
| R10 | lna_stab cannot reach mu >= 1 on an ideal choke | lna_stab: port 2 at node a with tank1 in place, both ranges | open: mu_min -0.14 (fast_cold, hg) to 0.47 (slow_hot) (build/c_lna_stab); three attempts recorded in docs/failures.md |
| R11 | step > 4 sigma only at typical | decode_lp step_mv at every corner; offset; goal step_over_offset_sigma; the servo senses lim2 in its slow phase | open: the offset row has no figure yet (R9) |
| R12 | decode run time; 1 ps step | decode decks use a 1 ps maximum step and save only RXD, if1, ifr and supply currents; decode_lp's single-thread run time is in the README | measured: decode_lp 41 min single-thread at typ (build/dec_lp); CI about 85 min on 8 cores, over the 60-minute aim (README) |

## Second review (issue "Cases from a second review of the plan")

The cases, read against the design as it stands and answered with the shortest run that shows them.
Each case that held for the plan is kept as a row of signoff/pairedtank.toml or of signoff/pending.

| case | held for the plan? | run | answer |
|---|---|---|---|
| 1. the fast phase cannot remove the mixer's mismatch offset | yes, and worse than estimated: the core's balance current at srv has a sigma of 39 uA over 30 samples (-46 to +83 uA), so if1 with the servo open clips (sigma 450 mV); even without mismatch the nominal imbalance is -25 to +14 uA over the corners (core_dc) | offset (30 samples, IF block run), core_dc, wake_if | still open (listed): the fast phase now senses lim1 through a degenerated 13 uA pair and slews about 60 uA/us at srv (wake_if at typ: if1 - ifr 0.3 mV at 0.18 us); a +-3 sigma injection in the decode runs is not built (pending: case1-mismatch-decode) |
| 2. decode proved only with a carrier before enable | yes for the plan; for this design the pedestal is the measure | detector (pedestal_steps), row late_carrier_pedestal (<= 0.25 step) | still open (listed): pedestal 0.29 (fast_cold) to 3.5 (fast_hot) steps, 1.1 at typ (detector), against a quarter step (row late_carrier_pedestal); the decode run with its only packet after the fast phase is not built (pending: case2-late-packet) |
| 3. mixer and IF noise not budgeted | yes, and far worse than estimated: if1 noise is 14.8 mV rms (10 kHz to 150 MHz) at typ in the chain (build/dec_lp), against a 2.7 mV step (noise_margin_sigma -0.14); it is baseband noise at the mixer's gates (bias core, replica, rf bias feed) amplified by the mixer's baseband gain gm Rt of about 165 | decode_lp/hg print if1_noise_mv and noise_margin_sigma; row noise_margin_lp (>= 5 sigma) | still open (listed) |
| 4. strong signals overload the servo | yes for the plan | none at -40 dBm yet | not built yet (pending: case4-strong-signal): the rule, a decode run at the patch link's largest level in both ranges, goes with the servo's description |
| 5. worst payload and alignment; the model lacks the servo | yes for the plan | none | not built yet (pending: model-pt_rx): the model must carry both servo phases, the taper and the one-shot, and sweep every allowed payload and alignment |
