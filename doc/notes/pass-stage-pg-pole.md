# PG pole of the pass stage near 10 MHz

## What failed

With a 20u/0.5u follower biased at 25 uA, the AC sweep in pass_stage_dc put the pole of the PG node at 10.1 MHz at 1 mA on channel 4 (typ), which is too close to the 10 MHz floor.

## Cause

The gate of the 2000u/0.5u pass device loads PG with more than the 5 pF first assumed, and the narrow follower ran in moderate inversion, so its gm was well short of I/(n Ut).

## Fix

The follower bias was raised to 30 uA (12 mirror fingers) and the follower was widened to 60u/0.5u. The pole is now 16.7 MHz at 1 mA and 14.4 MHz at 5 mA (typ), and at least 12.3 MHz at ss, 3.0 V and 105 C. The wider follower adds some capacitance to EAO.
