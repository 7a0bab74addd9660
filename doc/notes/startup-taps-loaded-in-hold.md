# Taps pulled low during the power-on hold

## What failed

On the startup bench at typ (supplies ramped in 10 us, outputs starting at zero), the bias settled within 5.7 us, but the 0.5 V tap sat at 0.389 V and the 1.25 V tap at 1.258 V through the whole hold. They reached their targets only after READY, and then moved again while OUT1 charged. The settle time read 39.2 us against the 30 us of the specification, and READY rose 6.5 us before the last tap was within 1 %.

## Cause

During the hold the sequencer keeps SEL1 and EQ high, as the plan asks, so that the error amplifier sees defined inputs. With OUT1 still at zero, the equaliser ties the 0.5 V tap to the divider midpoint of OUT1 at 0 V through 100 kohm, which is less than the 50 kohm below the tap can hold. The reference buffer regulates only the 1.2 V tap, so the whole string tilts.

## Fix

None yet. The frame benches do not see it, because their outputs start at target. A fix must keep the amplifier's inputs defined during the hold without loading the taps, for example by opening the feedback switch of channel 1 while the reference switch and the equaliser stay closed, which needs separate controls for the two switches. The startup row stays pending until then.
