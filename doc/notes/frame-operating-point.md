# No operating point for the frame bench

## What failed

With the hold capacitors set to their targets by `.ic`, the operating point of the frame bench failed in gmin and source stepping, and the fallback transient operating point was repeated without end by the event-driven loop of the co-simulated sequencer. With `uic` and the supplies present at time zero, the run stopped at 63 ps with 'timestep too small'. With `uic` and a 200 ns supply ramp, the outputs discharged into VDD through the drain junctions of the output switches while VDD was still below them, and the run started from zero.

## Cause

An `.ic` holds the outputs at their targets while source stepping scales VDD down, so the junctions of the output switches conduct and the stepping fails. The same junctions discharge the hold capacitors when the supply ramps with the capacitors already charged.

## Fix

The frame, frame_1us and quiescent benches start from zero with `uic`, step the supplies up in 200 ns (2 us for quiescent), and precharge each output through a bench switch from a source that follows the supply ramp, so no output ever rises above VDD. The switches open at 2 us, ten time constants of the hold capacitor and its ESR. The outputs then start within 0.1 mV of target.
