# Time step too small with the transistor-level sequencer

## What failed

The startup and quiescent benches first simulated the sequencer on the kit's stdcell transistors, as the plan has it. They stopped with 'timestep too small' between 1.5 and 20 us into the run at typ, at node vdd, and at node vref once the supplies had no source resistance. The sequencer block bench stopped the same way at node clk.

## Cause

Short runs of variants of each deck (3 to 14 us each) showed that gear integration of the stdcell transistors fails where trapezoidal integration passes, that a 20 ns print step lets the step grow between clock edges until it fails, and that any source resistance on the supplies stopped the run. With trapezoidal integration, a 5 ns step and ideal supplies both benches still stopped at 9.4 us, at a clock edge, on the first run of all corners. The cause inside the stdcells was not found.

## Fix

The startup and quiescent benches now co-simulate the sequencer RTL behind stdcell drivers, like the frame benches, with the supplies behind their source resistance again. The start-up bench uses trapezoidal integration, because gear integration stopped it at 5.6 us during the supply ramp. The quiescent figure for VDDD therefore holds the stdcell drivers but not the sequencer's own logic, and the pending list says so. The sequencer block bench (benches/blocks/sequencer.sp) keeps the transistor netlist for a short run.
