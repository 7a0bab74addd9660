# Time step too small with the transistor-level sequencer

## What failed

The startup and quiescent benches first simulated the sequencer on the kit's stdcell transistors, as the plan has it. They stopped with 'timestep too small' between 1.5 and 20 us into the run at typ, at node vdd, and at node vref once the supplies had no source resistance. The sequencer block bench stopped the same way at node clk.

## Cause

Short runs of variants of each deck (3 to 14 us each) showed that gear integration of the stdcell transistors fails where trapezoidal integration passes, that a 20 ns print step lets the step grow between clock edges until it fails, and that any source resistance on the supplies stopped the run. With trapezoidal integration, a 5 ns step and ideal supplies both benches still stopped at 9.4 us, at a clock edge, on the first run of all corners. The cause inside the stdcells was not found.

## Fix

The startup and quiescent benches now co-simulate the sequencer RTL behind stdcell drivers, like the frame benches, with the supplies behind their source resistance again. The start-up bench uses trapezoidal integration, because gear integration stopped it at 5.6 us during the supply ramp. The quiescent figure for VDDD therefore holds the stdcell drivers but not the sequencer's own logic, and the pending list says so. The sequencer block bench (benches/blocks/sequencer.sp) keeps the transistor netlist for a short run.

## Three attempts to add the logic's own current to the quiescent bench

The quiescent row must hold the VDDD current of the sequencer's own logic. benches/include/sequencer_logic.spice runs the stdcell netlist beside the co-simulated sequencer from its own ideal VDDD source, with its outputs loaded by replicas of the level shifter inputs. Each attempt below was one `signoff sim signoff/modrail.toml quiescent --corner typ --samples 0` run.

| Attempt | Set-up | Result |
|---|---|---|
| 1 | gear, 20 ns step, logic supply a DC source, logic on the bench's CLK and RST_N | time step too small at 2.63 us, node unrecorded |
| 2 | gear with KLU, 5 ns step, logic supply ramped with the others, own copies of CLK and RST_N | time step too small at 17.75 us, node logic_clk |
| 3 | as 2, trapezoidal integration | time step too small at 10.25 us, node slot_1us |

The quiescent bench therefore keeps the co-simulated sequencer alone. The sequencer block bench (benches/blocks/sequencer.sp), which runs the same stdcell netlist without the analog macro, then also stopped with a time step too small at 7.88 us at typ, at node logic_clk (`signoff sim benches/blocks/blocks.toml sequencer --corner typ --samples 0`, RTL with the asynchronous reset). The VDDD current of the logic is therefore not measured, and the pending list keeps it open. With the logic left out, the quiescent bench gave 160.2 uA at typ on the extracted error amplifier (commit 0fa4758), 90 uA below the limit.

## Further attempts on the sequencer block bench

Each run below took the run folder of `signoff sim benches/blocks/blocks.toml sequencer --corner typ --samples 0` on the sequencer of commit 486b3b5, changed one line of the deck, and ran it alone on one thread to 30 or 42 us.

| Attempt | Change | Result |
|---|---|---|
| 4 | trtol 1 | time step too small at 18.88 us, node logic_clk |
| 5 | abstol 1e-10, vntol 1e-5, gmin 1e-10 | time step too small at 8.25 us, node logic_clk |
| 6 | trapezoidal, abstol 1e-10, vntol 1e-5, CLK through 1 mohm | time step too small at 21.25 us, node logic_clk |
| 7 | as 5 without gmin, chgtol 1e-12 | ran to 42 us, but the logic never left its hold: SEL1 and EQ stayed high, READY never rose, so the charge tolerance hid the flops' switching and the figures are void |
| 8 | as 7 with chgtol 1e-13 | time step too small at 6.13 us, node logic_clk |
| 9 | as 5 without gmin, CLK a raised cosine at 4 MHz | time step too small at 1.56 us, node logic_clk |

Every failure lies within a nanosecond of a clock edge, with the step cut to 6.25e-21 s, and no option changed that. The new sequencer of this session (binary channel counter, 35 flops) stopped at 16.0 us at typ with the committed options. The stand-in is the routed block's power analysis with the activity of a gate-level run (doc/notes/sequencer-logic-current.md, doc/logic-power.txt): 10.05 uA over whole frames at typ as OpenSTA reports it, 6.35 uA without the clock-pin power table that carries no condition, plus about 0.09 uA into the level shifter inputs.
