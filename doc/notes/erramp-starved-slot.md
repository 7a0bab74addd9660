# Error amplifier after a starved slot

## Failure

A slot that ends with its output far below target leaves the next channel's slot opening with EAO well below the preset level, so the pass device runs at its current limit into an output that is already above target. In the starved_out4 review run at typ (frame deck, extracted erramp, OUT4 precharged to 1.5 V, every output unloaded) OUT1 took up to 349 pC in six slots that opened above target and climbed 0.30 mV a frame, against 0.2 mV.

## Cause

The starved_slot bench (benches/blocks/starved_slot.sp) runs a channel 4 slot with OUT4 1 V low, then a channel 1 slot and a channel 2 slot with OUT1 and OUT2 5 mV above target, and saves XN1, XN2, Y1, EAO and the amplifier inputs. Run with the extracted erramp through benches/review/review.toml, it shows the failure. Run with the schematic and its estimated wire loads, it does not.

During the starved slot the whole 20 uA tail flows into XN1 against a 12.5 uA sink, so XN1 rises to 1.86 V, where xinpf is in triode and xcasn1 is cut off, and Y1 rises to 2.54 V. In phase B XN1 is discharged by only the 2.5 uA surplus of its sink. It reaches its bias at the very end of phase B, and Y1, with its extracted wiring, is still 0.15 V high when phase C opens. The top mirror then sources almost nothing, xcasn2 pulls EAO down, and EAO falls from the preset level to about 1 V within 100 ns.

Resets tried on the way, in the same bench with the extracted erramp, showed two further hazards:

- A switch that joins XN1 and XN2 and lets go as phase C opens (gated by ONiB, EQ or EQB) kicks the folding nodes at the slot opening. The channel 2 slot, which follows no starved slot, then took 2.1 to 2.9 nC.
- Joining XN1 and XN2 in phase A, while the inputs float, pulls XN1 down from 1.86 V with xinpf still in triode. TAILP and both floating inputs follow it down (INF to -0.45 V), and the precharge divider cannot restore them within phase B.

| Variant | XN1 at the end of the starved slot | Lowest EAO in the first 200 ns of slot 1 | Charge into OUT1 | Charge into OUT2 |
|---|---|---|---|---|
| unchanged | 1.858 V | 1.037 V | 3824 pC | -3.9 pC |
| four-switch stacks gated by ONiB and SELi, phases A and B | 1.858 V | 1.220 V | 3700 pC | 2858 pC |
| the same with EQB in the XN stack, phase A | 1.858 V | 1.292 V | 3376 pC | 2136 pC |
| single switches in phase B, gated by EQ and EQB | 1.858 V | 0.876 V | 4310 pC | 0.19 pC |
| single switches in phase A, decoded from SELi | 1.858 V | 1.441 V | 1272 pC | -3.5 pC |
| as above with the folding node clamps | 0.675 V | 2.017 V | -0.23 pC | -3.5 pC |

## Third attempt: folding node clamps

The third attempt clamps the two folding nodes of the erramp (spice/erramp.spice at commit 07b9cf4, folding node clamps and idle detect). It was taken back after the review runs, as described under Status. The port list, the bias currents and the gain-setting load are unchanged.

| Devices | Size | Connection | Purpose |
|---|---|---|---|
| xclamp1, xclamp2 | 10u/0.5u NMOS diodes | XN1 and XN2 to CL | hold a folding node that takes the whole tail near 0.8 V |
| xclsink | 20u/4u NMOS | CL to VSS, gate CG | limits the clamp current to 10 uA, four units of the 2.5 uA sink |
| xclhold | 2u/0.5u NMOS | NBIAS to CG, gate IDLE | samples NBIAS onto CG in phase A |
| xidp1 to xidp4, xidn1 to xidn4 | 2u/0.5u | NOR of SEL1 to SEL4 | IDLE, high in phase A only |

In a starved slot the folding node that takes the whole 20 uA tail now rises only until its diode passes the 7.5 uA surplus. XN1 ends the starved slot at 0.79 V at typ instead of 1.86 V, so xinpf stays saturated. When phase B equalises the inputs, XN1 is back at its bias within about 20 ns and the inputs settle to their precharge level from above, where without the clamps they were dragged down to 0.34 V. At the 0.23 V bias the diodes are off. The diode of the lower node is reverse biased, so CL never joins XN1 and XN2.

The sink gate CG is sampled from NBIAS in phase A and held through phases B and C. The hold switch lets go as phase B starts, where the EAO preset and the input precharge absorb its charge. In the loop bench the held channel never leaves phase C, and CG has no DC path but the off hold switch and the simulator's shunt conductance, so the sink is off and the clamps are open in its operating point. The operating point search there is the one of the erramp without clamps.

## Results

Every figure in this note comes from the extracted erramp. The starved_slot bench was run through benches/review/review.toml (`signoff sim benches/review/review.toml starved_slot --corner CORNER --samples 0 -j 1`). Commit 6ecc6d3 has the unchanged erramp, and 07b9cf4 has the fix.

| Commit | Corner | XN1 at the end of the starved slot | EAO 10 ns into slot 1 | Lowest EAO in the first 200 ns of slot 1 | Charge into OUT1 | Charge into OUT2 | Charge into OUT4 |
|---|---|---|---|---|---|---|---|
| 6ecc6d3 | typ | 1.858 V | 1.937 V | 1.054 V | 3760 pC | -3.9 pC | 24.24 nC |
| 6ecc6d3 | slow_cold | 1.983 V | 1.479 V | 0.405 V | 4563 pC | -4.2 pC | 18.14 nC |
| 07b9cf4 | typ | 0.787 V | 2.014 V | 2.014 V | -0.54 pC | -3.6 pC | 24.24 nC |
| 07b9cf4 | slow_cold | 0.853 V | 1.462 V | 1.461 V | 0.04 pC | -3.4 pC | 18.14 nC |

With the fix, slot 1 opens like slot 2, which follows a normal slot (EAO 10 ns in at 2.031 V at typ and 1.485 V at slow_cold). The preset level VX at the end of phase B is 2.081 V at typ and 1.535 V at slow_cold. The starved slot itself draws the same charge as before.

`signoff run signoff/erramp.toml` at 07b9cf4 ended SIGNOFF PASS. DRC, LVS, extraction and every spec row passed, and both planted faults were caught (short_tie_strips and erramp_load_tenfold). With erramp_load_tenfold every faulty case had an operating point, and the phase margins fell to 26.0 to 28.0 degrees at slow_cold and 1 mA, 31.9 to 33.4 degrees at typ and 1 mA, and 38.5 to 39.4 degrees at fast_hot and 1 mA. The drawn erramp grew from 16,032 to 16,156 um2 (69.0 by 234.1 um, 68 devices in 92 units).

The loop phase margins of that run (drawn_phase_margin) are within 0.4 degrees of the table under the second attempt below.

| Corner | 10 uA, channels 1 to 4 (degrees) | 1 mA, channels 1 to 4 (degrees) |
|---|---|---|
| typ | 89.96, 89.88, 89.88, 89.92 | 86.09, 83.01, 82.46, 84.34 |
| slow_cold | 89.78, 89.61, 89.57, 89.67 | 75.33, 72.59, 69.67, 72.04 |
| fast_hot | 90.02, 89.98, 89.98, 90.00 | 90.90, 89.09, 89.02, 89.84 |

`signoff sim signoff/modrail.toml loop --corner slow_cold --samples 0 -j 1` at 07b9cf4 gave the same slow_cold margins as the sign-off run, 89.57 to 89.78 degrees at 10 uA and 69.67 to 75.33 degrees at 1 mA.

The starved_out4 review runs (`bash scripts/review_run.sh starved_out4 typ` and `slow_cold`, recorded in doc/review-runs/starved_out4.txt and starved_out4_slow_cold.txt) were made at commit b5a4bc8, whose erramp is that of 07b9cf4. The table gives their figures for OUT1 next to those of the earlier runs. The per-slot figures are read from each run's frame.txt. Drift is now stated per microsecond, and a frame is 8 us long, so the earlier 0.302 and 0.040 mV a frame are 37.8 and 5.0 uV/us.

| Commit | Corner | EAO 5 ns into slot 1 | Lowest EAO in the first 200 ns | Charge into OUT1 per slot | kick_charge_pc | Counted slots | Drift |
|---|---|---|---|---|---|---|---|
| 7b81a69, unchanged erramp | typ | 1.972 to 2.058 V | 1.639 to 2.014 V | 71 to 389 pC | 348.6 | 6 | 37.8 uV/us |
| eb97992, second attempt | typ | 2.030 to 2.038 V | 1.994 to 2.034 V | 36 to 79 pC | 60.1 | 5 | 5.0 uV/us |
| b5a4bc8 | typ | 2.025 to 2.057 V | 2.021 to 2.054 V | 23.5 to 53.0 pC | 53.0 | 3 | 3.67 uV/us |
| b5a4bc8 | slow_cold | 1.473 to 1.541 V | 1.466 to 1.533 V | 15.8 to 32.0 pC | 32.0 | 1 | 1.62 uV/us |

OUT1 meets the drift limit of 25 uV/us at both corners but not the kick_charge_pc limit of 0. EAO no longer falls at the opening of a slot that follows a starved one. At slow_cold the only counted slot is the first slot 1 after READY, and every slot 1 that follows a starved slot opens 62 to 156 uV below target.

## Charge into an output that opens above target

The kick_charge_pc of 53.0 pC at typ and 32.0 pC at slow_cold is the first slot 1 after READY. It follows the power-on hold, not a starved slot, and OUT1 is 180 uV (typ) and 168 uV (slow_cold) below target as that slot begins. scripts/frame_measure.py has no earlier switch opening for the first slot, so it reads OUT1 at the instant the switch closes, where the inrush through the 0.2 ohm ESR lifts it to 96 and 54 uV above target, and the slot is counted. The 60.1 pC of the second attempt was the same slot. At typ the two later slots that are counted open 13 and 42 uV above target and take 28.5 and 25.7 pC.

That charge does not come from the folded branch. EAO opens every slot 1 that follows a starved slot at 2.025 V at typ and 1.473 V at slow_cold, and falls by no more than 7 mV in the first 200 ns. It is the preset current of the pass device into an unloaded output near target, which flows until EAO has risen, as in finding 40 (clock_return_charge). OUT2 and OUT3, which follow normal slots, take 30.5 to 63.1 pC a slot in the same run at typ (24.1 to 53.6 pC at slow_cold), and they are not counted only because they open 141 to 286 uV below target. The divider of OUT1 draws 2.5 uA, or 20 pC a frame. Every unloaded output therefore takes more than it loses and climbs (OUT1 by 3.7 uV/us), and once it opens above target every slot is counted. kick_charge_pc cannot reach 0 on an unloaded channel while the preset level gives more charge per slot than the divider draws.

Two smaller effects do come from the starved slot, and kick_charge_pc counts neither:

- In phase B of every slot 1 that follows it, 17.6 to 17.9 pC (9.6 to 9.9 pC at slow_cold) enters OUT1 through the VP preset switch while EAO returns from its low rail to the preset level. OUT2 and OUT3 lose 2.0 and 3.6 pC in their phase B. The starved_slot bench shows the same 17.6 pC at typ, against 11.1 pC with the unchanged erramp, because EAO now ends the starved slot at 0.011 V instead of 0.079 V.
- EAO opens slot 1 12 to 16 mV below slots 2 and 3 (2.025 V against 2.037 and 2.041 V at typ, 1.473 V against 1.486 and 1.488 V at slow_cold), because VX settles towards its preset level from below after a starved slot and from above after a normal one.

## Forms tried in the third attempt

Each form below was tried in the starved_slot bench with the rest of the project at 6ecc6d3. Only 0e9757b and 7dcdb8f were committed. The runs are at typ unless the row says otherwise.

| Form | XN1 at the end of the starved slot | EAO 10 ns into slot 1 | Lowest EAO in the first 200 ns of slot 1 | Charge into OUT1 | Charge into OUT2 |
|---|---|---|---|---|---|
| diodes to VSS, each through a switch at its source gated by EQ (phase B) | 1.858 V | 1.893 V | 1.125 V | 3548 pC | -4.3 pC |
| diodes into one node, switched to VSS by a stack gated by ON1B to ON4B (phases A and B) | 1.858 V | 1.934 V | 1.373 V | 2652 pC | 1863 pC |
| the same with a PMOS stack gated by SEL1 to SEL4 joining Y1 to XP1 (phase A) | 1.858 V | 1.941 V | 1.377 V | 2598 pC | 1914 pC |
| diode gates switched to their node by EQ and to VSS by EQB (phase B) | 1.858 V | 1.652 V | 1.222 V | 3219 pC | 9.2 pC |
| 2u/0.5u PMOS from each node to VSS, gate EQB (phase B) | no operating point | | | | |
| diodes into a 10 uA sink on NBIAS, always on (0e9757b) | 0.787 V | 2.013 V | 2.013 V | -0.31 pC | -3.7 pC |
| the same at slow_cold | 0.849 V | 1.461 V | 1.461 V | 0.19 pC | -3.4 pC |
| sink gate sampled from NBIAS in phase B (gate EQ) | 0.840 V | 2.066 V | 1.539 V | 1353 pC | -4.7 pC |
| sink gate sampled in phase B from its own 2.5 uA diode | 0.814 V | 2.047 V | 1.531 V | 1425 pC | -4.4 pC |
| sink gate sampled from NBIAS in phase A, 1u hold switch (7dcdb8f) | 0.781 V | 2.014 V | 2.014 V | -0.55 pC | -3.6 pC |
| the same at slow_cold | 0.849 V | 1.462 V | 1.461 V | 0.03 pC | -3.4 pC |

A clamp that acts only in phases A and B leaves XN1 at 1.86 V through the starved slot. In phase B the charge on XN1 and TAILP then drags both inputs to about 0.3 V, with or without the clamp, and a clamp in phase A drags the floating inputs further (INF to -0.19 V with the ON1B stack). Every switch that lets go as phase C opens moved XN1 and, through the gate-drain capacitance of xinpf, INF by tens of millivolts. INF recovers only through the 100 kohm feedback divider, so it stays below INR and EAO falls. A sample of the sink gate in phase B did the same through the sink and CL.

The always-on form (0e9757b) passed DRC, LVS, extraction and every spec row of `signoff run signoff/erramp.toml`, with phase margins within 0.45 degrees of the table under the second attempt, but ended SIGNOFF FAIL. With erramp_load_tenfold at slow_cold and 10 uA, both analyses of channel 4 fell back on the transient operating point, which left the loop gain below unity at the lowest frequency, so that case gave no phase margin. With the sink gate sampled in phase B, the same faulty bench at slow_cold gave every case a value (53.9 to 61.4 degrees at 10 uA, 26.1 to 28.5 degrees at 1 mA). The always-on form also stopped the starved_out4 deck at 1.04 us with a time step too small under KLU, where the unchanged erramp ran on. With the sampled gate (07b9cf4) it runs past that point under KLU, so the deck keeps KLU.

The 1u hold switch of 7dcdb8f drew its Metal2 bars 0.1 um apart and failed M2.b. 07b9cf4 draws it 2u wide and was run again.

## Status

The third attempt fails the review limit. Its clamps remove the failure of the folded branch: after a starved slot EAO opens slot 1 at the preset level at typ and slow_cold, the charge into OUT1 in the starved_slot bench fell from 3760 to -0.54 pC at typ and from 4563 to 0.04 pC at slow_cold, OUT1 drifts by 3.67 uV/us at typ and 1.62 uV/us at slow_cold, and signoff/erramp.toml ends SIGNOFF PASS with both planted faults caught. kick_charge_pc for OUT1 is still 53.0 pC at typ and 32.0 pC at slow_cold against a limit of 0, for the reasons given above. The clamps were therefore taken back in commit 2a1e8c0, and spice/erramp.spice and scripts/layout_erramp.py are again as at 9b3341d. Finding 32 stays open in signoff/pending (starved_slot), whose row still describes the second attempt.

The bench corrections stay. The starved_slot, starved_out4 and out2_short decks lacked the FORCE and STOP ports that came with the clock detector, and the two review decks lacked the sequencer's co-simulation model. starved_slot and starved_out4 stopped with an error on the main line without these corrections. out2_short was corrected the same way but not run.

These were not run with the third attempt: the starved_slot bench at fast_hot, the out2_short review run, the erramp block benches (erramp_clamp, slot_kick, erramp_loop, erramp_dc and erramp_cm), and the frame benches of signoff/modrail.toml. The starved_out4 review run was not made with the unchanged erramp at the present main line, so the 7b81a69 row above is the reference.

## Second attempt, taken back

The second attempt (commits 8b18d28 and eb97992 on branch h-erramp) was taken back in commit 9a006f7, because no form of it was found with which signoff/erramp.toml catches its planted fault erramp_load_tenfold, and a sign-off that misses a planted fault does not pass. Its figures are kept here, because the third attempt is measured against them.

### Change

The second attempt added three things to the erramp, none of which conducts while a channel is served:

- Two 10u/0.5u diode-connected NMOS, one each way between XN1 and XN2. They are off at the bias, where the two nodes are within millivolts, and pass the tail surplus to the other side once the nodes part by about 0.7 V (XN1 ends the starved slot at 0.77 V at typ), so xinpf and xinpr stay saturated and the inputs are not dragged when the node is restored. Diodes from each node to VSS worked as well in the starved_slot bench (-0.23 pC into OUT1 at commit 8b18d28) but stopped the operating point search of the loop bench at slow_cold.
- A NOR of SEL1 to SEL4 and an inverter give IDLE and IDLEB, high and low in phase A only. ONi and EQ are not used, because they switch as phase C opens.
- In phase A one NMOS joins XN1 and XN2, where the two sinks outweigh the whole tail, and one PMOS joins Y1 to XP1, which makes the top mirror a plain diode. Both let go as phase B starts, so the branch settles under the EAO preset.

The port list, the bias currents and the gain-setting load are unchanged, and the starved slot itself still draws the same charge (24.2 nC into OUT4).

### Results

The starved_slot bench with the extracted erramp at typ (commit eb97992) read XN1 at 0.77 V at the end of the starved slot, EAO at 2.018 V 10 ns into the channel 1 slot against a preset level of 2.082 V, and -0.17 pC into OUT1 over that slot.

Run again at commit 57c2e87 through benches/review/review.toml, it read the same: XN1 at 0.773 V, EAO at 2.018 V against a preset level of 2.082 V, -0.17 pC into OUT1 and -3.4 pC into OUT2.

At slow_cold the same bench (erramp of commit eb97992, extracted) read XN1 at 0.83 V at the end of the starved slot, EAO at 1.467 V 10 ns into the channel 1 slot, as in the channel 2 slot that follows a normal one (1.477 V), and -0.53 pC into OUT1. It was not run at slow_cold with the unchanged erramp.

The starved_out4 review run at typ (scripts/review_run.sh, extracted erramp) gave these figures for OUT1, the channel that follows the starved one. EAO and the charge per slot are read from the run's frame.txt.

| Commit | EAO 5 ns into slot 1 | Lowest EAO in the first 200 ns | Charge into OUT1 per slot | kick_charge_pc | drift_mv_per_frame |
|---|---|---|---|---|---|
| 7b81a69, unchanged erramp | 1.972 to 2.058 V | 1.639 to 2.014 V | 71 to 389 pC | 348.6 | 0.302 |
| eb97992 | 2.030 to 2.038 V | 1.994 to 2.034 V | 36 to 79 pC | 60.1 | 0.040 |

The drift then met the 0.2 mV limit, but kick_charge_pc was not zero. The charge that remains is that of an unloaded output near its target, which the pass device takes while it runs at the preset current before EAO rises. The first slot 1 after READY, which follows the power-on hold and not a starved slot, takes 60 pC with OUT1 0.17 mV below target, and the unloaded OUT2 and OUT3, which open below target, take 29 to 61 pC a slot in the same run. OUT1 was precharged to its target and opens its last five slots 0.02 to 0.19 mV above it, so these slots are counted. EAO opens each slot 1 about 9 mV below the level at which slots 2 and 3 open, because VX settles towards its preset level from below after a starved slot and from above after a normal one.

The out2_short review run at typ (commit eb97992, OUT2 shorted to ground through 1 ohm from 30 us to 50 us, OUT3 unloaded, the others at 1 mA) gave kick_charge_pc -2.08 and drift_mv_per_frame -0.014 for OUT3 over the four frames after the short. Every OUT3 slot from 37 us on, including the two that follow an OUT2 slot during the short, opened with EAO at 2.030 V and took -1.9 to -3.0 pC. No run of this deck was made with the unchanged erramp.

### Loop bench with the planted fault

The searches below were tried in benches/loop.sp at commit 57c2e87, with the rest of the project unchanged. For each, the fault patch was applied to the worktree, the layout rebuilt and `signoff sim signoff/erramp.toml loop --corner slow_cold` run, and the patch was then reversed. None of them gave every faulty case an operating point, so benches/loop.sp is unchanged.

| Search in benches/loop.sp | Faulty bench at slow_cold |
|---|---|
| `optran 1 1 1 1u 1m 0`, a 1 ms transient after the other searches | 10 uA: both analyses of channel 3 found by the transient, phase margins 60.4, 57.6, 55.2 and 53.6 degrees for channels 1 to 4. 1 mA: the first analysis of channel 1 found by the transient, the second (the same circuit, only the AC source moved) and the first of channel 2 not, timestep too small with every node printed as NaN |
| `optran 1 1 1 1u 1m 100u`, the same with a 100 us supply ramp | 1 mA, channel 1: transient failed |
| `optran 0 0 0 1u 1m 100u`, the ramped transient alone | 1 mA, channel 1: transient failed |
| `optran 1 1 0 1u 1m 0`, no source stepping | 1 mA, channel 1: transient failed |
| KLU with `optran 1 1 1 1u 1m 0` | 1 mA, channel 1: transient failed |
| KLU, the bias start read at ss (VGN 0.73 V, VGP 0.98 V below VDD) and `optran 1 1 1 1u 1m 0`, as in benches/crossings/loop_own_bias.sp | 1 mA, channel 1: transient failed |
| the bias start read at ss alone | 1 mA, channel 1: gmin and source stepping failed |
| `.nodeset` of XN1 and XN2 at 0.3 V | 1 mA, channel 1: gmin and source stepping failed |
| `.option srcsteps=100` | 1 mA, channel 1: gmin and source stepping failed |
| `.option gminsteps=100 srcsteps=100` | 1 mA, channel 1: spice3 gmin and source stepping failed |

The transient could not be checked against the plain search either. Forced on the unfaulted bench (`signoff sim signoff/modrail.toml loop --corner slow_cold`, extracted erramp), `optran 0 0 0 1u 1m 0` and `optran 1 0 0 1u 1m 0` both failed at channel 1, 10 uA, with timestep too small. In the modrail loop runs at typ, slow_cold and fast_hot (commit 57c2e87, extracted erramp) every operating point was found by dynamic gmin stepping after direct iteration failed. Those runs gave these phase margins, the same as the drawn_phase_margin rows of the sign-off run at that commit. Any later change of the bench's search has to keep them.

| Corner | 10 uA, channels 1 to 4 (degrees) | 1 mA, channels 1 to 4 (degrees) |
|---|---|---|
| typ | 89.96, 89.88, 89.87, 89.93 | 85.83, 82.76, 82.21, 84.56 |
| slow_cold | 89.77, 89.59, 89.56, 89.68 | 74.97, 72.28, 69.37, 72.20 |
| fast_hot | 90.02, 89.98, 89.98, 90.01 | 90.74, 88.93, 88.86, 89.99 |

### Open points

- With these changes, `signoff run signoff/erramp.toml` (commit eb97992) passed DRC, LVS, extraction and every spec row, but ended SIGNOFF FAIL. The planted fault erramp_load_tenfold was not caught, because the operating point search of the loop bench failed at slow_cold (channel 3 at 10 uA, and three channels at 1 mA) and left no phase margin to compare. The clamps to VSS had already stopped the same search without the fault (channel 1 at slow_cold, 1 mA), and clamping the two nodes to each other cleared that case only.
- At commit 57c2e87 the sign-off run again passed DRC, LVS, extraction and every spec row, with the loop phase margins in the table above. In its run of the fault, typ gave 66.6 to 73.0 degrees at 10 uA and 31.7 to 33.6 degrees at 1 mA, so the row fails there, but the slow_cold run at 1 mA ended after about 20 minutes with failed operating points. The run was stopped at slow_cold, 10 uA, before the fault's verdict. signoff counts a crashed fault run as no catch, so the fault stays uncaught until every faulty case has an operating point.
- The erramp_clamp block bench at typ found no falling crossing for t_settle in its last case (no clamp, 10 uA), where EAO ends the slot at 2.069 V instead of 2.032 V and the output 0.25 mV instead of 0.48 mV below target. In its third case (no clamp, 1 mA) EAO recovers in 35 ns instead of 48 ns.
- In slot_kick at typ the peak of VP in phase B rose from 1.08 to 1.25 V at channel 1 and from 2.68 to 2.80 V at channel 4. The charge into the incoming output changed by less than 0.03 pC. erramp_loop, erramp_dc and erramp_cm at typ printed the same figures within 0.5 % (phase margin 67.37 to 89.33 degrees, DC gain 50.23 to 51.47 dB).
- Without the clamps, the operating point of the faulty loop bench at slow_cold (channel 3, 10 uA) converged when rerun by hand, and with the clamps cut to 1 um it did not.
- The review runs were made at typ only, with no slow_cold run.
