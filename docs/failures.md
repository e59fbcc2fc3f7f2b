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

## Attempts at missed limits
