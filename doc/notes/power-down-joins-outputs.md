# Power-down joins the outputs

## What failed

The power_down review run (typ, extracted error amplifier, commit 43e2eaa) lets VDD fall from 3.3 V to 0 in 10 us with the outputs charged and VDDD held. OUT1 rose to 1.0816 V (8.2 % above target) and OUT2 to 1.2185 V (1.5 %), against the 2.5 % allowed. The outputs then converged towards each other (1.03, 1.06, 1.11 and 1.27 V at 70 us).

## Cause

READY and BIAS_OK fell at 38.9 us (VDD 2.35 V) and every switch was nominally open. The PMOS output switches kept their wells and their off-level gates on VDD, so once VDD fell about a threshold below OUT4, the OUT4 switch conducted into VP (2.39 V against a VDD of 1.98 V at 40 us). VP then drove the PMOS switches of OUT1 to OUT3 backwards, and fed VDD through the pass device and its drain-to-well junction. The preset PMOS devices of the pass stage had their wells on VDD as well.

## First fix, taken back

The level shifters and the wells of the output and preset PMOS devices were put on VMAX, the higher of VDD and VP, with a detector that handed VMAX to VP once VP stood a threshold above VDD. The power_down review run at typ then kept every output within 0.05 % of target. A review of the change (doc/design_review.rst, findings 28 and 29) showed two faults in block runs. With the supply opened instead of driven to 0, OUT4 back-fed VDD through its switch and the pass device, VP sat 0.49 V above VDD, the detector never tripped, and OUT1 rose 5.3 % in 120 us. With VDD driven to 0, the OUT4 switch still conducted before the detector tripped and OUT4 drained about 11 mA into VDD. The detector could only act after the switch it was meant to keep open had conducted.

## Fix

spice/supply_select.spice hands VMAX from VDD to OUT4, the highest output, once VDD falls to about 2.4 V. A PMOS detector with its source on OUT4 and its gate on three quarters of VDD trips while VDD is still well above the level at which a switch gate on VDD would let OUT4 conduct. VMAX supplies the ten level shifters and the wells of the output and preset PMOS devices, so every switch stays open at OUT4's level once VDD has gone.

The block bench pass_stage_power_down (VDD falling in 10 us, OUT4 at 2.5 V) puts the hand-over at VDD 2.42 V at typ, and VMAX then sits within 4 mV of OUT4. The same deck, run before it was added to the project, gave 2.31 V at slow_cold and 2.54 V at fast_hot, and no output rose at any of the three corners. The divider adds 1.65 uA from VDD at 3.3 V.

| Run | Case | Result |
|---|---|---|
| power_down review run, typ, 331696b | VDD driven from 3.3 V to 0 in 10 us | highest rise 0.012 % (OUT3), OUT4 gave up 0.75 nC |
| power_release review run, typ, 331696b | supply opened, VDD decaying through 1 kohm and 10 nF | doc/review-runs/power_release.txt |
| frame at slow_cold, no mismatch, circuit of 331696b | operation at 3.0 V | 4 channels regulated, ripple 8.56 to 9.26 mV |

## Still open

The selector assumes that OUT4 is the highest output. With OUT4 at 0 and the other outputs at target when the supply opens, the detector never trips, and OUT3 drives VP and OUT1 as before (design review, finding 30). A fix must hand VMAX to the highest output without joining the outputs through VMAX.
