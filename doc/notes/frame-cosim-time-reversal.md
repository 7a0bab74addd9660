# Frame runs voided at fast_hot by a co-simulation time reversal

## What failed

Every frame and frame_1us run at fast_hot, nominal and mismatch samples, printed two lines of 'Error: time reversal (3.1126142e-05->3.112613965e-05) in Icarus Shim VPI!' and ran to its end. Sign-off voids a run that prints an ngspice error, so these rows have no value at fast_hot. The runs at typ and slow_cold printed no such line.

## Cause

The reversals are of about 2 fs, at slot edges, when the analog solver steps back behind the last time that the co-simulated Icarus run has reached. The cause inside the shim was not found.

## Tried

A timescale precision of 1 fs in place of 1 ps made it worse: 13 reversals by a third of the fast_hot run. The precision is back at 1 ps, and the fast_hot rows stay pending.
