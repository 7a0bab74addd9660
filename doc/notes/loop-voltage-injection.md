# Loop gain of channel 4 unreadable with an L-C break

## What failed

The loop bench first broke the loop between each divider and the error amplifier with a 1 GH inductor and a 1 F injection capacitor. At 1 mA the loop gain of channel 4 rose again above 10 kHz to over 100 dB, and the crossover could not be found. The other channels read correctly.

## Cause

The break elements span so many decades of admittance that the AC matrix, already near singular after gmin stepping, gave no accurate solution at the divider node.

## Fix

The loop is now opened with a series AC voltage source between each divider and the amplifier input, and the loop gain is the ratio of the voltages on its two sides. The amplifier input is a switch into a gate, so its impedance stays far above the 100 kohm of the divider up to the crossover. The phase margin is read from the table that the deck writes by scripts/loop_measure.py, which has its own tests.
