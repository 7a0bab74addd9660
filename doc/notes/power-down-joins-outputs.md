# Power-down joins the outputs

## What failed

The power_down review run (typ, extracted error amplifier, commit 43e2eaa, record in doc/review-runs/power_down.txt) lets VDD fall from 3.3 V to 0 in 10 us with the outputs charged and VDDD held. OUT1 rose to 1.0816 V (8.2 % above target) and OUT2 to 1.2185 V (1.5 %), against the 2.5 % allowed. The outputs then converged towards each other (1.03, 1.06, 1.11 and 1.27 V at 70 us).

## Cause

READY and BIAS_OK fell at 38.9 us (VDD 2.35 V) and every switch was nominally open. The PMOS output switches keep their wells and their off-level gates on VDD, so once VDD fell about a threshold below OUT4, the OUT4 switch conducted into VP (2.39 V against a VDD of 1.98 V at 40 us). VP then drove the PMOS switches of OUT1 to OUT3 backwards, and fed VDD through the pass device and its drain-to-well junction. The preset PMOS devices of the pass stage have their wells on VDD as well.

## Fix

Not applied. The output switch PMOS devices and the preset PMOS devices need their wells and off-levels on the higher of VDD and VP, or back-to-back switches. The case stays open in the pending list.
