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
                                 +-> READY                           ^ FORCE
 CLK -> clock_detector (VDD) -- FLAG -------------------------------+
                             +- STOP -> slot_sequencer (asynchronous clear)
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

RST_N low opens every output switch, parks PG and returns SEL1 and EQ to the hold at once, without a clock, and its release passes through a two-stage synchroniser. A later reset (BIAS_OK staying high) restarts cycling within three clock periods without a new hold, and BIAS_OK low returns the sequencer to its power-on state. SLOT_1US is taken at the start of a frame.

The slot is held in a two-bit channel counter, which has no illegal value. The SEL and ON registers are loaded from it at every edge, so an upset of any register lasts one clock period at most and can never close two output switches. Every control is a flop output, or the AND of a rising-edge and a falling-edge flop of which only one changes at any edge. DRIVE is the OR of such ANDs, of which only one changes at any edge, and a reset only lowers them.

The clock detector (spice/clock_detector.spice) watches CLK from the VDD domain. When no edge has come for 0.35 to 0.71 us (fast_hot to slow_cold, with mismatch), its FLAG forces every level shifter's output low in the output stage, whatever the latch holds, so every output switch opens, PG is parked and the precharge grounds let go. Its STOP, made at VDDD like BIAS_OK, clears the sequencer as RST_N low does, so READY falls. When the clock returns, FLAG and STOP fall 0.19 to 0.51 us later, and the sequencer restarts through the synchroniser with slot 1 in phases A and B and no hold. The frozen mid-slot state never reaches the switches again.

## Results

The datasheet (doc/datasheet.md) gives every figure with its minimum, typical and maximum over the corners, the mismatch worst case, its run and whether it came from the transistors with the drawn and extracted error amplifier, from the model, from a logic simulation or from the routed netlist. Its figures come from the run of .ci/run on a clean clone at commit 135b53e, whose two sign-offs (signoff/erramp.toml and signoff/modrail.toml) both ended SIGNOFF PASS. The run at commit 1d39cec, before the VP preset switches were widened, gave the same figures except the ripple and settling of the frames and the model's ripple.

Every planted fault was caught in that run: three in signoff/modrail.toml (the reference buffer's Miller capacitor cut to a quarter, a sequencer that drives the pass device in its hold, and one divider unit drawn 10 um too long, which moves the model's fitted feedback factor and is caught by the line band row) and two in signoff/erramp.toml (short tie strips and a tenfold load resistor in the drawn core).

signoff/pending, which CI prints, lists what is still open. Four items carry three recorded attempts: the sequencer logic's VDDD current, for which an estimate from the routed block's power analysis stands in (quiescent_logic), the outputs rising when VDD falls with the outputs charged (power_down), a power-up with RST_N as the only reset (reset_without_power_on) and the run time of CI (ci_time). The others are not yet met or not yet run: the error amplifier's recovery after a starved slot, whose fix is taken back because its erramp sign-off missed a planted fault (starved_slot), the charge into an unloaded output after a clock stop at fast_hot (clock_return_charge), a train of clock stops (clock_stop_train), and the fifth output and load-aware slots (fifth_output, load_aware_slots).

## Setting up and running

You need the machine image of this project (ngspice 45 with its vlnggen script, Verilator 5 and g++, Yosys with read_slang, Icarus Verilog, KLayout with its Python module, the IHP SG13G2 kit under PDK_ROOT) and the sign-off tool `signoff`, which the project uses to judge every figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

To set up a fresh machine and run the main job, building everything from source and signing off:

    bash scripts/install.sh && make signoff

To set up a fresh machine and pass the tests:

    bash scripts/install.sh && make all && make test

CI runs .ci/run, which does both and then `signoff run` on each configuration in signoff/.

## Simulation cost

Each bench runs on one thread. The times below are the wall time of each run in the run of .ci/run at commit 135b53e, read from the times at which each run folder's deck and log were written, where eight runs shared the machine's eight cores and the erramp is simulated as its extraction. The modrail spec check took 2259 s and all of .ci/run took 43 min 40 s, against the aim of about 30 minutes. The same benches took 50 min 56 s at commit 1d39cec, 107 min 0 s at commit 7043861, when the machine ran each frame in about twice the time, and 39 min 48 s on an earlier machine at commit 6bcca50. The transistor runs add up to about 16,000 s, 33 minutes over eight cores, so the aim is not met even with perfect packing, and the item stays open in signoff/pending (ci_time) with three recorded attempts. Most of it is the 18 frame runs (three corners and five mismatch samples at each), which the specification asks for and which design review finding 5 keeps at seven whole frames after READY.

| Bench | Simulated | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| frame | 84 us, sequencer co-simulated | 569 s | 571 s | 577 s |
| frame, five mismatch samples at each corner | as frame | 566 to 578 s | 560 to 592 s | 567 to 591 s |
| frame_1us | 56 us, sequencer co-simulated | 485 s | 488 s | 471 s |
| frame_light | 84 us, sequencer co-simulated | 539 s | | |
| startup | 66 us, sequencer co-simulated | 391 s | 376 s | 430 s |
| quiescent | 66 us, sequencer co-simulated | 191 s | | |
| model | block fits, the model, and a 66 us transistor frame | 620 s, of which 413 s the frame | 656 s, of which 425 s | 628 s, of which 429 s |
| loop | two AC sweeps for each channel at each load | 35 to 38 s a load | 43 to 45 s | 26 to 29 s |
| line | four DC sweeps | 22 s | 22 s | 17 s |
| refbuf | one AC sweep | 3 s | 5 s | 4 s |
| flow | the sequencer through the stock OpenROAD flow, no corner | 59 s | | |
| logic | logic bench and reset test in Icarus, no corner | 10 s | | |

The frame benches use the KLU solver, which ran a frame at typ alone in 1292 s of CPU against 1421 s with the default solver. The simulator's default relative tolerance of 1e-3 halved every frame run with the same figures, but one start in 22 stopped with a time step too small, so the benches keep 1e-4 (doc/notes/frame-sequencer-simulation-time.md). The whole of signoff/erramp.toml (DRC, LVS, extraction, the loop bench at three corners, the rule check and the two planted faults) took about 2.1 minutes (125 s of checks) in the same run of .ci/run.

The sequencer on the kit's stdcell transistors ran at about 10 s a simulated microsecond alone (benches/blocks/sequencer.sp), which is why the long benches co-simulate its RTL through Verilator.

Longer runs stay outside CI as make targets, with their results recorded: `make crossings`, `make crossing-loop` and `make crossing-frame` (doc/crossings.md), `make review` (doc/review-runs/ and doc/design_review.rst) and `make model-records` (doc/model-records/). `make logic` and `make flow` run the logic bench and the sequencer's flow on their own, and `make datasheet-plots` redraws the datasheet's plots from the last sign-off run in build/signoff/modrail.

## Files

| Path | Contents |
|---|---|
| spice/ | block subcircuits and the top |
| rtl/ | slot sequencer, and the real-number model of the slot loop in rtl/model/ |
| benches/ | sign-off decks, with block benches in benches/blocks/ |
| benches/cosim/ | the RTL wrapper and stdcell drivers that the whole-macro benches co-simulate with Verilator |
| benches/model/ | the model bench's block decks, its transistor frame deck, the model's testbench and the configuration of its long records |
| benches/logic/ | the self-checking logic bench around the real-number model, run by `make rtl_check` on the RTL and on the synthesised netlist and by `make logic` with the reset test |
| scripts/ | synthesis, netlist writer, waveform measurements, the model bench and its fits, the logic bench and flow runners, the erramp layout, its picture, the own rule check, the datasheet plots, the bench time collector and the logic power estimate |
| flow/ | design configuration, constraints, timing and power scripts of the sequencer's stock OpenROAD flow |
| tests/ | pytest cases of the measurements and the rule check, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configurations (the macro and the drawn erramp), the locked limits and the pending list |
| doc/ | datasheet and its plots, design review, layout guide and picture, crossing runs of the blocks, review runs, model records, and notes on design failures |
