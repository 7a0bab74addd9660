# Power-down joins the outputs

## What failed

The power_down review run (typ, extracted error amplifier, commit 43e2eaa, record in doc/review-runs/power_down.txt) lets VDD fall from 3.3 V to 0 in 10 us with the outputs charged and VDDD held. OUT1 rose to 1.0816 V (8.2 % above target) and OUT2 to 1.2185 V (1.5 %), against the 2.5 % allowed. The outputs then converged towards each other (1.03, 1.06, 1.11 and 1.27 V at 70 us).

## Cause

READY and BIAS_OK fell at 38.9 us (VDD 2.35 V) and every switch was nominally open. The PMOS output switches keep their wells and their off-level gates on VDD, so once VDD fell about a threshold below OUT4, the OUT4 switch conducted into VP (2.39 V against a VDD of 1.98 V at 40 us). VP then drove the PMOS switches of OUT1 to OUT3 backwards, and fed VDD through the pass device and its drain-to-well junction. The preset PMOS devices of the pass stage have their wells on VDD as well.

## Attempts

Each attempt supplied the ten level shifters and the wells of the output and preset PMOS devices from a new node VMAX, through a selector in the pass stage, so that the switch gates and wells would stay at the highest voltage while VDD goes away. All three were taken back, and the circuit is as it was at 39d419e. Only the second was committed (331696b). The first and third were run on the working tree, so their figures name no commit, and their decks are not kept.

1. VMAX from the higher of VDD and VP, with a detector on VP. The power_down review run at typ, on the working tree over 39d419e, kept every output within 0.05 % of target. A review of the change (doc/design_review.rst, findings 28 and 29) showed in block runs that with the supply opened instead of driven to 0, OUT4 back-fed VDD through its switch, VP sat 0.49 V above VDD, the detector never tripped, and OUT1 rose 5.3 %. With VDD driven to 0, the OUT4 switch drained about 11 mA into VDD before the detector tripped.
2. VMAX from VDD, handed to OUT4 once VDD falls to about 2.4 V, set by a PMOS detector with its source on OUT4 and its gate on three quarters of VDD (commit 331696b). The power_down review run at typ kept every output within 0.012 % of target with OUT4 giving up 0.75 nC (record at commit d602f45), a supply-opening run (review run power_release at 331696b, VDD decaying through 1 kohm and 10 nF, record not kept) within 0.015 % with 2.56 nC from OUT4, and the frame bench at slow_cold without mismatch (`signoff sim`, same circuit) regulated all four channels with 8.56 to 9.26 mV of ripple. A second review found that with OUT4 at 0 and the other outputs charged, OUT3 drove VP and OUT1 rose 6.4 % (finding 30). The CI run at d602f45 then failed: the loop bench, which includes its blocks by name, did not have the selector. With the selector included, `signoff run signoff/erramp.toml` on the working tree found no operating point in 5 of the loop bench's 6 runs. A DC run of the selector with three level shifters (deck not kept) settled with OUT4 at 3.24 V: the detector only partly turned off the VDD branch, so VDD lifted OUT4 through both branches and held the detector tripped (finding 31).
3. As attempt 2, with the detector squared up by two inverters on VMAX so that the VDD branch is fully off once it trips. The DC run then settled with OUT4 at 0, and a supply-opening block run at typ kept every output at target, but the loop bench at typ (10 uA) found an operating point in only 1 of its 8 AC analyses, through ngspice's transient operating point, and the power-down block bench at slow_cold found none.

## What is left

The selector needs a well-defined single operating point before it can go into every bench of the macro, and a hand-over to the highest output that does not join the outputs through VMAX. The case stays open in the pending list (power_down). The review run power_release opens the supply instead of driving it to 0 (VDD decaying through 1 kohm and 10 nF). On the circuit as it stands (commit 92dbfa8) OUT4 back-fed VDD, which stayed at 1.48 V, and OUT1, OUT2 and OUT3 rose 5.2, 4.3 and 3.4 % above target by 150 us, while OUT4 gave up 345 nC (doc/review-runs/power_release.txt).
