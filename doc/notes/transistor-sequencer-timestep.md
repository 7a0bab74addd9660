# Time step too small with the transistor-level sequencer

## What failed

The startup and quiescent benches, which simulate the sequencer on the kit's stdcell transistors, stopped with 'timestep too small' at node vdd between 1.5 and 20 us into the run at typ. The sequencer block bench stopped the same way at node clk.

## Cause

Short runs of variants of each deck (3 to 14 us each) showed three causes. Gear integration of the stdcell transistors fails where trapezoidal integration passes. A 20 ns print step lets the step grow between clock edges until it fails. Any source resistance on the supplies (0.2 ohm, or 1 mohm, with or without a 100 nF decoupling capacitor) stopped the run, while an ideal supply let it finish.

## Fix

The benches that simulate the transistor-level sequencer use trapezoidal integration, a 5 ns step and supplies with no source resistance. The clock, reset and reference still come through their source resistances. The frame benches, which co-simulate the sequencer RTL, keep the 0.2 ohm supply resistance.
