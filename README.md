# modrail

modrail is a four-output, time-multiplexed LDO hard macro for IHP SG13G2. One shared sg13_hv PMOS pass device serves four light-load domains of a radio transceiver in turn, in 2 us slots (1 us with SLOT_1US high), and each output holds its charge on an off-chip 1 uF capacitor between its slots. Every channel has the same feedback divider ratio (beta = 0.5) and its own reference tap instead, so every channel sees the same loop gain. This is the constant-feedback-factor technique of "Multiple-Output Low Drop-Out Regulator With Constant Feedback Factor" (Mo and Kim, 2018, in Korean), section II.3.

| Output | Domain | Voltage | Reference tap |
|---|---|---|---|
| OUT1 | synthesizer divider | 1.0 V | 0.5 V |
| OUT2 | baseband ADC | 1.2 V | 0.6 V |
| OUT3 | digital | 1.5 V | 0.75 V |
| OUT4 | LNA bias | 2.5 V | 1.25 V |

## Block diagram

```
 VREF 1.2 V -> refbuf -> taps (rhigh, 25 units) -- T050 T060 T075 T125 --+
                 ^          | T120                                       |
                 +----------+                                            v
 bias -> refbuf, erramp, pass_stage           erramp: tap switches, equaliser, preset,
   +- BIAS_OK -> slot_sequencer               rail-to-rail folded cascode -> EAO
                                                                         |
 OUT1..4 <- output switches <- VP <- pass PMOS <- PG <- follower, park, current limit
    +-> divider x4 (rppd, R1 = R2) -> FB1..4 -> erramp

 CLK RST_N SLOT_1US -> slot_sequencer (sg13g2_stdcell, VDDD) -> 10 level shifters -> switches
                                 +-> READY
```

Each block is one hand-written SPICE subcircuit in spice/. The file spice/modrail.spice connects them in three levels: `modrail_core` (all blocks but the dividers), `modrail_analog` (with the dividers) and `modrail` (with the sequencer). The sequencer is SystemVerilog in rtl/, synthesised by Yosys onto the kit's stdcells.

## Slot timing

A slot is 8 clock periods of the 4 MHz clock, or 4 with SLOT_1US high, and the channels are served in the order 1, 2, 3, 4.

| Phase | From slot start | SELi | EQ | DRIVE | ONi |
|---|---|---|---|---|---|
| A, break | 0 to 125 ns | 0 | 0 | 0 | 0 |
| B, equalise | 125 to 250 ns | 1 | 1 | 1 | 0 |
| C, conduct | 250 ns to slot end | 1 | 0 | 1 | 1 |

In phase B the precharge divider of the incoming output drives both amplifier inputs to half that output through the equaliser, EAO is preset to the replica level VX, VP is joined to the incoming output through a weak switch, and PG is released from its park while every output switch is still open. The reference and feedback taps are switched in only with ONi, so phase C starts with the amplifier reading the channel's own error and no tap is loaded in phase B or in the hold. The precharge dividers (2 x 100 kohm each) are grounded only while EQ is high, in phase B and in the hold. After power-on the sequencer holds SEL1 and EQ high with every switch open until BIAS_OK and RST_N have both been high for 96 clock periods. It then drops SEL1 and EQ on the falling clock edge before slot 1, raises READY on the next rising edge, and takes slot 1 through phases A and B like every other slot. BIAS_OK stays low until the bias runs and VDD is above about 2.6 V.

RST_N low opens every output switch, parks PG and returns SEL1 and EQ to the hold at once, without a clock, and its release passes through a two-stage synchroniser. A later reset (BIAS_OK staying high) restarts cycling within three clock periods without a new hold, and BIAS_OK low returns the sequencer to its power-on state. SLOT_1US is taken at the start of a frame. Every control is a flop output, or the AND of a rising-edge and a falling-edge flop of which only one changes at any edge. DRIVE is the OR of such ANDs, of which only one changes at any edge, and a reset only lowers them. READY reflects the sequencer only: if CLK stops, one output switch may stay closed and the other outputs are not served.

## Results

Every figure below comes from the run of `signoff run signoff/modrail.toml` that .ci/run made on a clean clone at commit 6bcca50, whose run folders hold each bench's own figures. Every bench of that configuration simulates the error amplifier as its drawn and extracted layout, and the other blocks as their schematics. Per-channel figures are the worst of the four channels. The mismatch column is the worst of five fixed-seed samples at each of the three corners, with the corner and sample named. A dash means that the specification states that row at the typical corner only, and "not run" that the row was not simulated with mismatch. The verdict of that run and the rows still open are at the end of this section.

| Row | Limit | typ | slow_cold | fast_hot | Mismatch, 5 samples at each corner |
|---|---|---|---|---|---|
| Channels regulated (frame) | 4 | 4 | 4 | 4 | 4 |
| DC error, frame average | within ±2.5 % | -0.40 % | -0.34 % | -0.45 % | -0.68 % (fast_hot, sample 4) |
| Ripple, 2 us slots | 15 mV | 8.9 mV | 9.2 mV | 9.4 mV | 9.4 mV (fast_hot, sample 4) |
| Settling, worst deviation from 1.5 us after the slot opens to its end | 3 mV | 1.83 mV | 1.41 mV | 2.10 mV | 2.12 mV (fast_hot, sample 2) |
| Charge entering an output already above target in its slot | none | 0 pC | 0 pC | 0 pC | 0 pC |
| Loop phase margin, 10 uA and 1 mA | 50 deg | 80.3 deg | 67.4 deg | 88.1 deg | not run |
| Error amplifier DC gain (loop bench) | 48 to 54 dB | 50.4 to 51.6 dB | 51.8 to 53.3 dB | 49.1 to 49.8 dB | not run |
| Start-up, bias and every tap within 1 % of nominal | 30 us | 10.05 us | 10.08 us | 10.01 us | not run |
| READY less the last tap within 1 % | above 0 | 22.6 us | 23.8 us | 21.6 us | not run |
| Line shift, VDD 3.0 to 3.6 V | 15 mV | 0.18 mV | 0.17 mV | 0.21 mV | not run |
| Each output at VDD 3.0 and 3.6 V against its target | within ±2.5 % | 0.24 % | 0.28 % | 0.20 % | not run |
| Quiescent current, VDD and VDDD, sequencer logic left out | 250 uA | 163.3 uA | - | - | not run |
| Reference buffer phase margin | 50 deg | 81.8 deg | 85.6 deg | 72.7 deg | not run |
| Ripple, 1 us slots (stretch) | 8 mV | 5.9 mV | 5.7 mV | 6.5 mV | not run |
| Channels regulated, channel 1 at 1 mA and the others unloaded | 4 | 4 | - | - | not run |

The quiescent figure holds the stdcell drivers of the co-simulated sequencer but not the VDDD current of its own logic, because every run of its stdcell transistors stopped with a time step too small; that item stays open (quiescent_logic). The erramp's own sign-off (signoff/erramp.toml: DRC, LVS, extraction, phase margin of the drawn core, the own rule check and two planted faults) passed in the same run of .ci/run, and its figures are in doc/layout.md. The crossing runs of the blocks are in doc/crossings.md, the review runs of the design review in doc/design_review.rst.

That run ended SIGNOFF OPEN, which means that everything that failed is on the pending list: the six rows of the real-number model, the logic bench and the sequencer's flow, none of which is built yet. signoff/pending also lists the other parts not built yet (the model, the logic bench, the flow, their planted faults and the datasheet) and the project's own open items: the sequencer logic's VDDD current (quiescent_logic), the outputs rising when VDD falls with the outputs charged (power_down, review run), and two figures of the crossing runs (crossing_erramp_gain, crossing_vp_preset).

## Setting up and running

You need the machine image of this project (ngspice 45 with its vlnggen script, Verilator 5 and g++, Yosys with read_slang, Icarus Verilog, KLayout with its Python module, the IHP SG13G2 kit under PDK_ROOT) and the sign-off tool `signoff`, which the project uses to judge every figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

To set up a fresh machine and run the main job, building everything from source and signing off:

    bash scripts/install.sh && make signoff

To set up a fresh machine and pass the tests:

    bash scripts/install.sh && make all && make test

CI runs .ci/run, which does both and then `signoff run` on each configuration in signoff/.

## Simulation cost

Each bench runs on one thread. The times are the wall time of each run in the sign-off run above (commit 6bcca50), where eight runs shared the eight cores; the erramp is simulated as its extraction. The modrail sign-off made 38 runs and took 38 minutes (2289 s for its spec check), and all of .ci/run took 39 min 48 s against the aim of about 30 minutes. The next run of .ci/run, at commit f2bccf4, which changed only documents, gave the same figures in 43 min 7 s. The wall times of the 38 runs add up to 15483 s, or 32 minutes over eight cores, so the aim is not met even with perfect packing; the item stays open in signoff/pending (ci_time). Most of it is the 18 frame runs (three corners and five mismatch samples at each), which the specification asks for and which design review finding 5 keeps at seven whole frames after READY.

| Bench | Simulated | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| frame | 84 us, sequencer co-simulated | 660 s | 675 s | 671 s |
| frame, five mismatch samples at each corner | as frame | 590 to 681 s over the three corners | | |
| frame_1us | 56 us, sequencer co-simulated | 544 s | 560 s | 482 s |
| frame_light | 84 us, sequencer co-simulated | 533 s | | |
| startup | 66 us, sequencer co-simulated | 456 s | 444 s | 480 s |
| quiescent | 66 us, sequencer co-simulated | 242 s | | |
| loop | four AC sweeps at each load | 17 s | 21 s | 14 s |
| line | four DC sweeps | 20 s | 27 s | 19 s |
| refbuf | one AC sweep | 4 s | 5 s | 4 s |

The frame benches use the KLU solver, which ran a frame at typ alone in 1292 s of CPU against 1421 s with the default solver, with the same figures, on a machine that was busier than in the sign-off run (doc/notes/frame-sequencer-simulation-time.md). The whole of signoff/erramp.toml (DRC, LVS, extraction, the loop bench at three corners, the rule check and the two planted faults) took about 70 s in the same run of .ci/run.

The sequencer on the kit's stdcell transistors ran at about 10 s a simulated microsecond alone (benches/blocks/sequencer.sp), which is why the long benches co-simulate its RTL through Verilator.

Longer runs stay outside CI as make targets, with their results recorded: `make crossings` and `make crossing-frame` (doc/crossings.md), `make review` (doc/review-runs/ and doc/design_review.rst) and `make model-records` (doc/model-records/). `make logic` and `make flow` run the logic bench and the sequencer's flow on their own, and `make datasheet-plots` redraws the datasheet's plots from the last sign-off run in build/signoff/modrail.

## Files

| Path | Contents |
|---|---|
| spice/ | block subcircuits and the top |
| rtl/ | slot sequencer, and the real-number model of the slot loop in rtl/model/ |
| benches/ | sign-off decks, with block benches in benches/blocks/ |
| benches/cosim/ | the RTL wrapper and stdcell drivers that the whole-macro benches co-simulate with Verilator |
| benches/model/ | the model bench's block decks, its transistor frame deck, the model's testbench and the configuration of its long records |
| benches/logic/ | the self-checking logic bench around the real-number model, run by `make rtl_check` on the RTL and on the synthesised netlist and by `make logic` with the reset test |
| scripts/ | synthesis, netlist writer, waveform measurements, the model bench and its fits, the logic bench and flow runners, the erramp layout, its picture, the own rule check and the datasheet plots |
| flow/ | design configuration, constraints and timing scripts of the sequencer's stock OpenROAD flow |
| tests/ | pytest cases of the measurements and the rule check, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configurations (the macro and the drawn erramp), the locked limits and the pending list |
| doc/ | datasheet and its plots, design review, layout guide and picture, crossing runs of the blocks, review runs, model records, and notes on design failures |
