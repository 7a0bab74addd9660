# VP preset left above the incoming output

## What failed

The VP preset joins VP to the incoming output through a weak CMOS switch in phase B, so that VP sits a little above that output when the output switch closes. The sizing aim is under 0.2 V. The slot_kick block bench (schematics, one slot change into each channel) was run again at commit 92dbfa8, after the preset had been made to act only while DRIVE is high. At ff, 3.0 V, 105 C, VP ended phase B 0.285, 0.367, 0.471 and 0.380 V above OUT1 to OUT4, and the output switch put up to 0.89 pC into the output within 200 ns of closing. At typ the offsets were 0.134 to 0.284 V.

## Cause

The pass device carries its preset current (about 12 uA at typ, more at ff and 105 C) through the preset path in phase B: the 1u/1u switch of the selected output in series with the 4u/1u switch on DRIVE. At 3.0 V both have the least gate drive on the higher outputs.

## Attempts

Both were run on a copy of the circuit of 92dbfa8 with the sizes changed, with slot_kick at ff, 3.0 V, 105 C and the last also at typ, and neither is in the circuit yet.

| Preset switches | Switch on DRIVE | VP above the output at the end of phase B, OUT1 to OUT4 | Largest charge within 200 ns |
|---|---|---|---|
| 1u/1u (circuit) | 4u/1u | 0.285, 0.367, 0.471, 0.380 V | 0.89 pC |
| 2u/1u | 4u/1u | 0.172, 0.217, 0.309, 0.303 V | 0.62 pC |
| 4u/1u | 8u/1u | 0.084, 0.104, 0.145, 0.174 V | 0.43 pC |

The last row meets the aim at that corner, and at typ it gave 0.040 to 0.127 V. It has not been run at the other crossings, in the frame benches or in the power-down run, where wider preset PMOS devices with their wells on VDD add to the leakage between outputs, so it is not applied yet.
