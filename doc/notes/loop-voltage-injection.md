# Loop gain of channel 4 unreadable with an L-C break

## What failed

The loop bench first broke the loop between each divider and the error amplifier with a 1 GH inductor and a 1 F injection capacitor. At 1 mA the loop gain of channel 4 rose again above 10 kHz to over 100 dB, and the crossover could not be found. The other channels read correctly.

## Cause

The break elements span so many decades of admittance that the AC matrix, already near singular after gmin stepping, gave no accurate solution at the divider node.

## Fix

The loop is now opened with a series AC voltage source between each divider and the amplifier input, and the loop gain is the ratio of the voltages on its two sides. The amplifier input is a switch into a gate, so its impedance stays far above the 100 kohm of the divider up to the crossover. The phase margin is read from the table that the deck writes by scripts/loop_measure.py, which has its own tests.

**Later: gain rising above 4 MHz.** The loop gain plot of the sign-off run at commit 7043861 rose again above about 4 MHz to +8 dB at 100 MHz on every channel, with the phase near -360 deg, while every transient frame regulated. The series source reads T + Zdiv/Zamp, and above a few MHz the gate capacitance behind the amplifier input is no longer a high impedance beside the 100 kohm divider. A copy of the typ, 1 mA loop deck from that run, with a shunt current source added at each break and run once with each source, gave the loop gain of Middlebrook's general method in Tian's form, T = (Tv Ti - 1) / (Tv + Ti + 2): it falls to -48 dB at 10 MHz and -139 dB at 100 MHz on channel 1 where the voltage reading gave +2.7 and +8.4 dB, and it gives 2 to 5 deg more margin, because the voltage reading is already low in phase at 1 MHz (-154 against -122 deg). benches/loop.sp now makes both runs and writes T; `signoff sim signoff/modrail.toml loop --corner typ --samples 0` on the build of 7043861 gave 82.5 to 86.1 deg at 1 mA, where the voltage reading had given 80.3 to 81.9 deg.
