# Review table

Each finding of the design review of the plan ("Design review of the plan", PairedTank shared documents),
the bench or test that answers it in this project, and its state now. "State" names the run behind it;
where a finding is answered only at typical, the other corners are on the pending list.

| id | finding (short) | answered by | state |
|---|---|---|---|
| R1 | servo state at packet 1: pedestal, taper, adverse alignment | detector (pedestal_steps); decode_lp/hg (servo_err_hs, errors, wake_us) at every corner; the model's alignment sweep | open: first cut |
| R2 | amplitude turned into a false step | detector (am_a_pct, am_lo_pct, step_cw_mv) at every corner; extracted core | open: first cut |
| R3 | trim range and LSB | decode_* print trim_code and trim_spare at every corner | open: first cut |
| R4 | a zero-current bias passes benches unearned | benches/bias_check.inc in every operating-point bench; startup measures preset to 99, ramp timed from 95% of VDD; planted fault tests/faults/no_startup.patch | open: first cut |
| R5 | decoupling leaks in power-down | decoupling is cap_cmim only; pdn at fast_hot | open: first cut |
| R6 | ideal VSS hides the reference design's failure | VSSD pin; benches/supply.inc (1 nH + 0.2 ohm, 50 pH) in every chain bench | open: first cut |
| R7 | servo_loop broken at DC | servo_loop: injection with the loop closed at DC, fast from a source | open: first cut |
| R8 | the model law cannot reach 10% | model bench (a later step) | not built: pending |
| R9 | offset bench cannot see the decision offset | offset: srv held, swept current until RXD trips, 30 samples | open: first cut |
| R10 | lna_stab cannot reach mu >= 1 on an ideal choke | lna_stab: port 2 at node a with tank1 in place | open: first cut |
| R11 | step > 4 sigma only at typical | decode_lp step_mv at every corner; offset; the goal step_over_offset_sigma | open: first cut |
| R12 | decode run time; 1 ps step | decode decks use a 1 ps maximum step and save only RXD, if1, ifr and supply currents; run times in README | open: first cut |
