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

The last row meets the aim at that corner, and at typ it gave 0.040 to 0.127 V.

## Fix

The last row is now the circuit (commit 68ccd12): 4u/1u preset switches and an 8u/1u switch on DRIVE. slot_kick was run at typ and at the five crossings of doc/crossings.md on the circuit of 68ccd12 (a working copy whose pass stage differed from it only in two comments). VP less the incoming output at the end of phase B, read from each run's tables at 2.249 us:

| Corner | OUT1 | OUT2 | OUT3 | OUT4 | Largest charge within 200 ns | Charge over the slot |
|---|---|---|---|---|---|---|
| typ | 40 | 48 | 65 | 128 mV | 0.24 pC | -11.8 to -3.7 pC |
| ss_3v0_hot | 65 | 88 | 137 | 143 mV | 0.32 pC | -5.5 to -2.6 pC |
| ff_3v0_hot | 84 | 104 | 145 | 174 mV | 0.43 pC | -11.5 to -3.8 pC |
| ss_3v6_cold | 24 | 27 | 35 | 111 mV | 0.31 pC | -10.4 to -3.3 pC |
| tt_passives_wcs | 35 | 42 | 56 | 112 mV | 0.24 pC | -8.3 to -3.3 pC |
| tt_passives_bcs | 47 | 56 | 76 | 147 mV | 0.25 pC | -13.3 to -4.1 pC |

Every offset is under the 0.2 V aim, and every output that opens its slot 5 mV above target still loses charge over the slot. The wider preset PMOS devices, whose wells sit on VDD, did not add to the power-down rise, and added 0.12 points to the rise with the supply opened: the power_down review run at a648689 (same circuit) gave OUT1 +8.00 % and OUT2 +1.53 %, against +8.16 % and +1.55 % at 43e2eaa. With the supply opened (power_release at a648689) OUT1 rose 5.36 %, against 5.24 % at 92dbfa8, and OUT4 gave up 346 nC against 345 nC. Both cases stay open under power_down. The frame bench at slow_cold on a648689 (schematic, `signoff sim signoff/modrail.toml frame --corner slow_cold --samples 0 -j 1`) regulated all four channels with DC error -0.342 to -0.134 %, ripple 8.53 to 9.28 mV and settling 0.87 to 1.42 mV. The other frame corners were first run in the sign-off run that the datasheet names.
