# Frame bench too slow with the transistor-level sequencer

## What failed

The synthesised sequencer has 109 stdcells with about 1,500 transistors. Alone on the sequencer block bench at typ it ran at about 10 s of CPU a simulated microsecond after a 10 s operating point, so the 84 us frame bench would have taken about 15 minutes for the logic alone, and over 20 minutes with the analog blocks. The plan budgets 5 minutes.

## Cause

Every stdcell transistor is a PSP model, and each clock edge forces tens of short time steps across the whole matrix. The plan assumed 400 transistors.

## Fix

The frame benches run the sequencer RTL through ngspice's d_cosim with Icarus, as the plan allows, behind stdcell input buffers and output drivers on transistors (benches/cosim/sequencer_cosim.spice). The startup and quiescent benches keep the transistor netlist. ngspice also cuts trtol to 1 whenever XSPICE devices are present, which tripled the number of time steps; `set xtrtol=7` in the sign-off configuration restores the usual value. The frame bench now takes 219 s of CPU at typ.

**Later, on the drawn core.** With the extracted error amplifier the frame bench at typ took 1421 s of CPU with the Sparse solver and 1292 s with KLU, both run alone side by side from the run folder of .ci/run at commit c88f9d8, with the same figures to five digits (ripple 8.22887 against 8.22888 mV on one channel). The three frame benches now use KLU. Cutting the frame bench to five frames after READY would save another fifth and gave the same DC error, ripple and settling to 0.001 % on the saved waveforms of that run, but design review finding 5 asks for at least six frames, so the bench keeps its seven.

**Later, on a slower machine.** .ci/run at commit 7043861 took 107 min on a clean clone: the 18 frame runs took 1268 to 1656 s each, against 590 to 681 s at commit f2bccf4, and the transistor runs of all benches added up to about 40,000 s over 8 cores. The frame bench at typ was rerun from that run folder with reltol 1e-3 and 3e-4 in place of 1e-4, both runs side by side with four other simulations. Against the sign-off run at 1e-4, reltol 1e-3 gave DC errors within 0.001 %, ripple within 0.03 mV (8.442, 8.226, 8.416, 8.843 against 8.436, 8.229, 8.444, 8.861 mV) and settling within 0.04 mV (1.535, 1.354, 1.440, 1.820 against 1.552, 1.324, 1.479, 1.830 mV), with a drift of at most 0.0004 mV a frame, in 603 s of wall time; 3e-4 took 977 s. The frame, frame_1us, frame_light, startup and model frame benches were then set to reltol 1e-3, the simulator's default, and .ci/run on a clean clone at commit c45b55d took 59 min 59 s, but it failed: the frame bench at slow_cold, and the model bench's frame at slow_cold, stopped with a time step too small at 0.436 us, while the bias starts in the 1 us supply ramp. Every other run gave the figures of the run at 7043861 within 0.075 mV on ripple and settling and 0.006 % on DC error, over every corner and mismatch sample. Starts to 3.5 us of all 22 frame, frame_1us and frame_light runs of that sign-off, each with its own corner and mismatch sample, stopped in the same way once in 22 with reltol 1e-3 and the KLU solver (slow_cold), with reltol 1e-3 and the default solver (slow_cold sample 4), with reltol 1e-3, KLU and abstol 1e-11 (slow_cold sample 4), and with reltol 1e-3, KLU and itl4 100 (slow_cold); reltol 3e-4 stopped at slow_cold too. Setting reltol back to 1e-3 after the start with `option` between `stop` and `resume` left the time step unchanged. At 1e-4 every start has run in every sign-off so far, so the benches are back at reltol 1e-4, and the run time stays open (ci_time).

**Later, with the ride-through repairs.** The whole-macro benches run at reltol 1e-3 again, with a source whose corners every 4 ns hold the time steps short through the power-up, which is where every stopped start fell (doc/notes/ci-time-ride-through.md).
