# Unloaded outputs overcharged every frame

## What failed

On the frame_light bench at typ (channel 1 at 1 mA, channels 2 to 4 unloaded), the unloaded outputs climbed by 1.4 to 1.6 mV a frame, and only channel 1 counted as regulated. The regulator can only source current, so nothing takes such a surplus away.

## Cause

Two effects opened every slot with the pass device on. The preset level VX of the error amplifier replicated the pass device at a few hundred uA, because the replica follower ran at 2.5 times the current density of the real one. Worse, releasing the PG park at the start of phase C dropped PG by about 1 V, which coupled through the gate of the 60 um follower onto EAO. EAO fell by 0.6 V within 40 ns and the pass device ran at its current limit for tens of ns.

## Fix

The replica now matches the follower's current density and sets the pass device near 12 uA (400u and 5u replica devices at 2.5 uA). The sequencer raises DRIVE at the start of phase B instead of phase C, so the kick happens while every output switch is open and the preset holds EAO. The climb fell to 0.17, 0.19 and 0.39 mV a frame, and the frame bench moved by less than 2 mV.

## Still open then

OUT4 still climbed faster than the 0.2 mV a frame that regulated_channels allows. The rest of the kick came from the equaliser and from VP, and slot-opening-kick.md records how it was removed.
