# Loop bench operating point with the wider preset switches

## What failed

With the VP preset switches widened to 4u/1u (commit 68ccd12), .ci/run on a clean clone of commit 21abee1 failed in the error amplifier's sign-off: the loop bench at typ, 1 mA, with the extracted amplifier, gave no value, because scripts/loop_measure.py found the loop gain of channel 4 below unity at the lowest frequency (-57 dB, the amplifier gain -112 dB). Channels 1 to 3 of that run gave the margins of the earlier sign-off runs (86.10, 83.17 and 82.51 deg).

The crossing run of the same bench at ss, 3.6 V, -40 C had met the same kind of trouble on the schematics before (doc/crossings.md, section "Loop with the macro's own bias").

## Cause

For channel 4 the operating point search failed by gmin stepping and by source stepping, and ngspice fell back on its default transient of 10 us. The AC analyses about the state that transient left read a dead loop. Which part of the circuit was off in that state was not looked into; 10 us is far shorter than the bias start-up and the 1 uF outputs need, so the state need not be a DC solution at all. The search from the default start is sensitive to small changes of the circuit, here the larger preset devices.

These were tried on the run folder of the failing case, channel by channel:

| Change to the deck | Channel 4 at typ, 1 mA | Channels 1 to 3 |
|---|---|---|
| none (sign-off run) | loop gain below unity | 86.10, 83.17, 82.51 deg |
| 1 ms transient in 1 us steps after the other searches | loop gain below unity | |
| KLU solver | 84.65 deg | 85.48, 82.44, 81.69 deg, with the same operating point to 0.1 nV |
| start of the bias core (VGN 0.65 V, VGP 0.92 V below VDD) | 85.40 deg | 86.10, 83.17, 82.51 deg |

KLU found the operating point but moved the margins by up to 0.8 deg with the same operating point, so the AC solution itself depends on the solver in this circuit. Which of the two is nearer the true value was not found out.

## Fix

benches/loop.sp starts the search with a nodeset of the bias core's running state. The sign-off of signoff/erramp.toml, run alone on the working tree that became commit 5c33237, then passed with every loop figure of the earlier sign-off runs unchanged and channel 4 at typ, 1 mA at 85.40 deg. The crossing bench (benches/crossings/loop_own_bias.sp) also needs KLU, a longer transient and a start read at ss, 3.6 V, -40 C; a start read at typ did not serve there, so the start of the search stays sensitive, and every loop run is read for the failure above, which the measurement script reports.
