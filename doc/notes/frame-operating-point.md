# No operating point for the frame bench

## What failed

With the hold capacitors set to their targets by `.ic`, the operating point of the frame bench failed in gmin and source stepping, and the fallback transient operating point was repeated without end by the event-driven loop of the co-simulated sequencer. With `uic` and the supplies present at time zero, the run stopped at 63 ps with 'timestep too small'. With `uic` and a 200 ns supply ramp, the outputs discharged into VDD through the drain junctions of the output switches while VDD was still below them, and the run started from zero.

## Cause

An `.ic` holds the outputs at their targets while source stepping scales VDD down, so the junctions of the output switches conduct and the stepping fails. The same junctions discharge the hold capacitors when the supply ramps with the capacitors already charged.

## Fix

The frame, frame_1us and quiescent benches start from zero with `uic`, ramp the supplies up, and precharge each output through a bench switch from a source that follows the supply ramp, so no output ever rises above VDD. The switches open ten time constants of the hold capacitor and its ESR after the ramp, so the outputs start within 0.1 mV of target.

The first run of every corner and mismatch sample then stopped with 'timestep too small' in 16 of 22 frame runs, all within the first 1.3 us, while the supplies came up in 200 ns. Of six variants run for 4 us on the six hardest of these, two finished in every case: a 1 us supply ramp with reltol=1e-4, and a 1 us ramp with rshunt and a 5 ns step. The frame benches use the first.
