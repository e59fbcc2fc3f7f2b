# Design failures

One note a failure met while designing PairedTank: what was seen, its cause, its fix, and the run that
showed it. Attempts at a limit that is still missed are recorded under "Attempts at missed limits".

## Failures met

## Attempts at missed limits
