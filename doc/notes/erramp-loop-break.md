# Loop bench break elements

## Failure

With a 1e6 H break inductor and a 1 F injection capacitor, the loop gain in erramp_loop turned to noise above about 5 kHz in some runs (channel 1 at 1 mA at typ), and the bench printed a phase margin of 185 degrees at a 64 kHz crossover.

## Cause

The two elements span too many decades of admittance for the AC solution to stay accurate once the operating point has needed gmin stepping.

## Fix

The break now uses 1e4 H and 10 mF and sweeps from 0.1 Hz. The inductor still exceeds the impedance of the output node by far above 1 Hz, and the capacitor stays well below the 400 kohm of the divider. Every case now gives a smooth loop gain, and the margins agree with the earlier clean runs.
