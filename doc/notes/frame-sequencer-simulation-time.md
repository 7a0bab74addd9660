# Frame bench too slow with the transistor-level sequencer

## What failed

The synthesised sequencer has 109 stdcells with about 1,500 transistors. Alone on the sequencer block bench at typ it ran at about 10 s of CPU a simulated microsecond after a 10 s operating point, so the 84 us frame bench would have taken about 15 minutes for the logic alone, and over 20 minutes with the analog blocks. The plan budgets 5 minutes.

## Cause

Every stdcell transistor is a PSP model, and each clock edge forces tens of short time steps across the whole matrix. The plan assumed 400 transistors.

## Fix

The frame benches run the sequencer RTL through ngspice's d_cosim with Icarus, as the plan allows, behind stdcell input buffers and output drivers on transistors (benches/cosim/sequencer_cosim.spice). The startup and quiescent benches keep the transistor netlist. ngspice also cuts trtol to 1 whenever XSPICE devices are present, which tripled the number of time steps; `set xtrtol=7` in the sign-off configuration restores the usual value. The frame bench now takes 219 s of CPU at typ.

**Later, on the drawn core.** With the extracted error amplifier the frame bench at typ took 1421 s of CPU with the Sparse solver and 1292 s with KLU, both run alone side by side from the run folder of .ci/run at commit c88f9d8, with the same figures to five digits (ripple 8.22887 against 8.22888 mV on one channel). The three frame benches now use KLU. Cutting the frame bench to five frames after READY would save another fifth and gave the same DC error, ripple and settling to 0.001 % on the saved waveforms of that run, but design review finding 5 asks for at least six frames, so the bench keeps its seven.

**Later, on a slower machine.** .ci/run at commit 7043861 took 107 min on a clean clone: the 18 frame runs took 1268 to 1656 s each, against 590 to 681 s at commit f2bccf4, and the transistor runs of all benches added up to about 40,000 s over 8 cores. The frame bench at typ was rerun from that run folder with reltol 1e-3 and 3e-4 in place of 1e-4, both runs side by side with four other simulations. Against the sign-off run at 1e-4, reltol 1e-3 gave DC errors within 0.001 %, ripple within 0.03 mV (8.442, 8.226, 8.416, 8.843 against 8.436, 8.229, 8.444, 8.861 mV) and settling within 0.04 mV (1.535, 1.354, 1.440, 1.820 against 1.552, 1.324, 1.479, 1.830 mV), with a drift of at most 0.0004 mV a frame, in 603 s of wall time; 3e-4 took 977 s. The frame, frame_1us, frame_light, startup and model frame benches now use reltol 1e-3, the simulator's default. That tolerance was compared on the frame bench at typ only; the next sign-off run gives the comparison at every corner and with mismatch.
