# Time step too small with the transistor-level sequencer

## What failed

The startup and quiescent benches stopped with 'timestep too small' at node vdd, between 1.5 and 6.4 us into the run at typ. The sequencer block bench stopped the same way at node clk.

## Cause

Two things, found by running 3 us and 6 us variants of each deck. Gear integration of the stdcell transistors fails where trapezoidal integration passes (6 us of the sequencer alone: gear stopped at 3.6 us, trapezoidal finished). A 100 nF decoupling capacitor behind the 0.2 ohm supply resistance also stopped the run, while the same deck without it finished.

## Fix

The benches that simulate the transistor-level sequencer use trapezoidal integration and no bench decoupling capacitor. The supply keeps its 0.2 ohm source resistance.

The quiescent bench still stopped at 3.9 us with a 20 ns print step, which lets the step grow that far between clock edges. With a 5 ns step it finished, so both benches use 5 ns.
