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

## Fix

The erramp now has three additions (spice/erramp.spice), none of which conducts while a channel is served:

- Two 10u/0.5u diode-connected NMOS, one each way between XN1 and XN2. They are off at the bias, where the two nodes are within millivolts, and pass the tail surplus to the other side once the nodes part by about 0.7 V (XN1 ends the starved slot at 0.77 V at typ), so xinpf and xinpr stay saturated and the inputs are not dragged when the node is restored. Diodes from each node to VSS worked as well in the starved_slot bench (-0.23 pC into OUT1 at commit 8b18d28) but stopped the operating point search of the loop bench at slow_cold.
- A NOR of SEL1 to SEL4 and an inverter give IDLE and IDLEB, high and low in phase A only. ONi and EQ are not used, because they switch as phase C opens.
- In phase A one NMOS joins XN1 and XN2, where the two sinks outweigh the whole tail, and one PMOS joins Y1 to XP1, which makes the top mirror a plain diode. Both let go as phase B starts, so the branch settles under the EAO preset.

The port list, the bias currents and the gain-setting load are unchanged, and the starved slot itself still draws the same charge (24.2 nC into OUT4).

## Results

The starved_slot bench with the extracted erramp at typ (commit eb97992) now reads XN1 at 0.77 V at the end of the starved slot, EAO at 2.018 V 10 ns into the channel 1 slot against a preset level of 2.082 V, and -0.17 pC into OUT1 over that slot.

Run again at commit 57c2e87 through benches/review/review.toml, it read the same: XN1 at 0.773 V, EAO at 2.018 V against a preset level of 2.082 V, -0.17 pC into OUT1 and -3.4 pC into OUT2.

At slow_cold the same bench (erramp of commit eb97992, extracted) read XN1 at 0.83 V at the end of the starved slot, EAO at 1.467 V 10 ns into the channel 1 slot, as in the channel 2 slot that follows a normal one (1.477 V), and -0.53 pC into OUT1. It was not run at slow_cold with the unchanged erramp.

The starved_out4 review run at typ (scripts/review_run.sh, extracted erramp) gave these figures for OUT1, the channel that follows the starved one. EAO and the charge per slot are read from the run's frame.txt.

| Commit | EAO 5 ns into slot 1 | Lowest EAO in the first 200 ns | Charge into OUT1 per slot | kick_charge_pc | drift_mv_per_frame |
|---|---|---|---|---|---|
| 7b81a69, unchanged erramp | 1.972 to 2.058 V | 1.639 to 2.014 V | 71 to 389 pC | 348.6 | 0.302 |
| eb97992 | 2.030 to 2.038 V | 1.994 to 2.034 V | 36 to 79 pC | 60.1 | 0.040 |

The drift now meets the 0.2 mV limit, but kick_charge_pc is not zero. The charge that remains is that of an unloaded output near its target, which the pass device takes while it runs at the preset current before EAO rises. The first slot 1 after READY, which follows the power-on hold and not a starved slot, takes 60 pC with OUT1 0.17 mV below target, and the unloaded OUT2 and OUT3, which open below target, take 29 to 61 pC a slot in the same run. OUT1 was precharged to its target and opens its last five slots 0.02 to 0.19 mV above it, so these slots are counted. EAO opens each slot 1 about 9 mV below the level at which slots 2 and 3 open, because VX settles towards its preset level from below after a starved slot and from above after a normal one.

The out2_short review run at typ (commit eb97992, OUT2 shorted to ground through 1 ohm from 30 us to 50 us, OUT3 unloaded, the others at 1 mA) gave kick_charge_pc -2.08 and drift_mv_per_frame -0.014 for OUT3 over the four frames after the short. Every OUT3 slot from 37 us on, including the two that follow an OUT2 slot during the short, opened with EAO at 2.030 V and took -1.9 to -3.0 pC. No run of this deck was made with the unchanged erramp.

## Loop bench with the planted fault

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

## Open points

- With these changes, `signoff run signoff/erramp.toml` (commit eb97992) passed DRC, LVS, extraction and every spec row, but ended SIGNOFF FAIL. The planted fault erramp_load_tenfold was not caught, because the operating point search of the loop bench failed at slow_cold (channel 3 at 10 uA, and three channels at 1 mA) and left no phase margin to compare. The clamps to VSS had already stopped the same search without the fault (channel 1 at slow_cold, 1 mA), and clamping the two nodes to each other cleared that case only.
- At commit 57c2e87 the sign-off run again passed DRC, LVS, extraction and every spec row, with the loop phase margins in the table above. In its run of the fault, typ gave 66.6 to 73.0 degrees at 10 uA and 31.7 to 33.6 degrees at 1 mA, so the row fails there, but the slow_cold run at 1 mA ended after about 20 minutes with failed operating points. The run was stopped at slow_cold, 10 uA, before the fault's verdict. signoff counts a crashed fault run as no catch, so the fault stays uncaught until every faulty case has an operating point. A clamp of another form, for example one that conducts only in phases A and B or a source follower from a bias, was not tried here.
- The erramp_clamp block bench at typ now finds no falling crossing for t_settle in its last case (no clamp, 10 uA), where EAO ends the slot at 2.069 V instead of 2.032 V and the output 0.25 mV instead of 0.48 mV below target. In its third case (no clamp, 1 mA) EAO recovers in 35 ns instead of 48 ns.
- In slot_kick at typ the peak of VP in phase B rose from 1.08 to 1.25 V at channel 1 and from 2.68 to 2.80 V at channel 4. The charge into the incoming output changed by less than 0.03 pC. erramp_loop, erramp_dc and erramp_cm at typ printed the same figures within 0.5 % (phase margin 67.37 to 89.33 degrees, DC gain 50.23 to 51.47 dB).
- Without the clamps, the operating point of the faulty loop bench at slow_cold (channel 3, 10 uA) converged when rerun by hand, and with the clamps cut to 1 um it did not.
- The review runs were made at typ only, with no slow_cold run.

## Status in the main line

The fix above is not in spice/erramp.spice of the main line. It was taken back in commit 9a006f7, because no form of it was found with which signoff/erramp.toml catches its planted fault erramp_load_tenfold, and a sign-off that misses a planted fault does not pass. Finding 32 stays open in signoff/pending (starved_slot). The next attempt is a clamp that conducts only in phases A and B, or a source follower from a bias, so that the operating point of the loop bench is the same as without it.
