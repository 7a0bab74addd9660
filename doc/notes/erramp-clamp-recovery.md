# Error amplifier recovery after the EAO clamp

## Failure

When the pass stage clamps EAO to VDD through a PMOS switch during phases A and B, EAO needs 340 ns at 1 mA and about 960 ns at 10 uA to come within 0.1 V of its end-of-slot value after the clamp is released (erramp_clamp bench, typ). About 50 ns was wanted.

## Cause

The DC gain is set by a 1.6 Mohm load on EAO, so EAO returns to its operating level with the output time constant of the amplifier, about 0.4 us. At the start of phase C the inputs have just been equalised and the differential input is only the sag of the channel (3 mV at 1 mA, a few microvolts at 10 uA). Nothing drives EAO harder than this small signal, so the amplifier cannot slew back from VDD. This holds for any amplifier whose gain is fixed at 48 to 54 dB with an EAO pole near 400 kHz.

## Fix

The erramp now presets EAO to the replica level VX through a CMOS switch while EQ is high, so phase C opens at the zero-error level. With the clamp held open in the same bench, EAO is within 0.1 V of its final value within 1 ns of release at typ, and within 16 ns at fast_hot. The preset can only work if the pass stage no longer clamps EAO. Its follower drain switch and PG park already keep the pass device off while DRIVE is low, so the clamp is not needed for that.

## Open point

With the preset, the 10 uA case ends the slot 1.0 mV above target (0.1 mV with the clamp), because the pass device opens at the replica current of about 50 uA. Whether this surplus builds up over frames must be checked in the frame bench at 10 uA loads.
