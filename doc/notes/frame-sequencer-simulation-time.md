# Frame bench too slow with the transistor-level sequencer

## What failed

The synthesised sequencer has 109 stdcells with about 1,500 transistors. Alone on the sequencer block bench at typ it ran at about 10 s of CPU a simulated microsecond after a 10 s operating point, so the 84 us frame bench would have taken about 15 minutes for the logic alone, and over 20 minutes with the analog blocks. The plan budgets 5 minutes.

## Cause

Every stdcell transistor is a PSP model, and each clock edge forces tens of short time steps across the whole matrix. The plan assumed 400 transistors.

## Fix

The frame benches run the sequencer RTL through ngspice's d_cosim with Icarus, as the plan allows, behind stdcell input buffers and output drivers on transistors (benches/cosim/sequencer_cosim.spice). The startup and quiescent benches keep the transistor netlist. ngspice also cuts trtol to 1 whenever XSPICE devices are present, which tripled the number of time steps; `set xtrtol=7` in the sign-off configuration restores the usual value. The frame bench now takes 219 s of CPU at typ.
