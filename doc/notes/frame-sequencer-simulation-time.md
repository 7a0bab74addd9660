# Frame bench too slow with the transistor-level sequencer

## What failed

The synthesised sequencer has 109 stdcells with about 1,500 transistors. Alone on the sequencer block bench at typ it ran at about 10 s of CPU a simulated microsecond after a 10 s operating point, so the 84 us frame bench would have taken about 15 minutes for the logic alone, and over 20 minutes with the analog blocks. The plan budgets 5 minutes.

## Cause

Every stdcell transistor is a PSP model, and each clock edge forces tens of short time steps across the whole matrix. The plan assumed 400 transistors.

## Fix

The frame benches run the sequencer RTL through ngspice's d_cosim with Icarus, as the plan allows, behind stdcell input buffers and output drivers on transistors (benches/cosim/sequencer_cosim.spice). The startup and quiescent benches keep the transistor netlist. ngspice also cuts trtol to 1 whenever XSPICE devices are present, which tripled the number of time steps; `set xtrtol=7` in the sign-off configuration restores the usual value. The frame bench now takes 219 s of CPU at typ.

**Later, on the drawn core.** With the extracted error amplifier the frame bench at typ took 1421 s of CPU with the Sparse solver and 1292 s with KLU, both run alone side by side from the run folder of .ci/run at commit c88f9d8, with the same figures to five digits (ripple 8.22887 against 8.22888 mV on one channel). The three frame benches now use KLU. Cutting the frame bench to five frames after READY would save another fifth and gave the same DC error, ripple and settling to 0.001 % on the saved waveforms of that run, but design review finding 5 asks for at least six frames, so the bench keeps its seven.
