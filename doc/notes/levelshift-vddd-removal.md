# Level shifter kept its state after VDDD was removed

## What failed

The first VDDD detector in the level shifter was a latch with no static current. A gate capacitor to VDD set its ABSENT node while VDD ramped, and a wide off PMOS was meant to set it again by leakage once VDDD was removed. On the levelshift_absent bench the power-up case worked at every corner, but after VDDD was removed with IN high, ABSENT stayed near 0 V for the 40 us that were simulated (85 mV at fast_hot), so OUT stayed high.

## Cause

With VDDD at 0 V every VDDD-domain signal is low, so only a device that conducts from VDD with a low gate can set the detector. Any such device also conducts while VDDD is present, unless its path is gated by state, and then nothing sets the latch when VDDD goes away. Off-state leakage of the sg13_hv PMOS is too small and too close to that of the NMOS to do it.

## Fix

ABSENT is now pulled up by a stack of four 0.3u/100u PMOS with their gates at VSS, and the PRESENT feedback and the preset capacitor are kept. This costs a static current of 76 nA (typ) to 83 nA (fast_hot) per level shifter while VDDD is up. OUT now falls about 1 us after VDDD is removed, at every corner.
