# Kick at the slot opening

## What failed

With the fixes of light-load-overcharge.md in place, the frame_light bench at typ (channel 1 at 1 mA, the others unloaded) still read 3 of 4 regulated channels. Unloaded OUT4 climbed by 0.39 mV a frame, and OUT2 and OUT3 by 0.17 and 0.19 mV, against 0.2 mV. The charge entered within about 100 ns of phase C, while the output was already above target.

## Cause

The slot_kick block bench (benches/blocks/slot_kick.sp) runs one slot change with the outgoing output at target and the incoming one 5 mV above it, and saves EAO, PG, VP, INR and INF. It showed two causes, both at the closing of switches, not in the loop.

- In phase B the reference tap drove both amplifier inputs through the equaliser. When the equaliser opened, INR went back to its tap through 30 kohm but INF only through the 100 kohm divider and the input gates, so for about 100 ns the amplifier read a false "more" and EAO fell.
- VP floated in phase B while the pass device carried its preset current, and rose to 2.6 V. Closing the output switch dumped that charge into the output.

## Fix

- Each divider has a second, precharge divider (two 100 kohm rppd) whose foot is grounded only in phase B. In phase B SELi joins its midpoint to INR, and the equaliser carries it to INF, so both inputs start phase C at OUTi/2, the level the feedback input already has. The reference and feedback tap switches now close with ONi, so the tap supplies only the channel's error and is never kicked (spice/divider.spice, spice/erramp.spice).
- VP is pulled to ground in phase A and joined to the incoming output through a 1u/1u CMOS switch while SELi is high, so it sits within 0.3 V of the output when the output switch closes (spice/pass_stage.spice).

After the fix the slot_kick run at typ (`signoff sim` of benches/blocks/blocks.toml, schematic with estimated wire loads, commit 884e6f7) gave these figures. The charge is that into the incoming output during the first 200 ns of phase C, with the output 5 mV above target.

| Incoming channel | INR at the end of phase B | Lowest EAO in early phase C | Early charge | Charge over the slot |
|---|---|---|---|---|
| 1 | 0.5039 V | 2.083 V | 0.39 pC | -3.5 pC |
| 2 | 0.6030 V | 2.080 V | 0.24 pC | -4.5 pC |
| 3 | 0.7530 V | 2.077 V | -0.22 pC | -6.1 pC |
| 4 | 1.2530 V | 2.082 V | -2.05 pC | -11.5 pC |

EAO rises from the preset towards the "cut" level from the first instant of phase C, and every output above target loses charge over its slot, as it should. The frame_light run at typ on the same commit (schematic, Icarus co-simulation) then gave four regulated channels, drift of at most 0.011 mV a frame and DC error from -0.41 to -0.01 %. No slot opened with its output above target, so kick_charge_pc had nothing to count there (kick_slots = 0).

## Cost

The precharge dividers draw current only in phase B, about 2 uA in all averaged over a frame. The phase B load moves from the reference taps to the outputs themselves.
