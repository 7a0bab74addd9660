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
                                 +-> READY                           ^ FORCE, FORCEB, ABSENT
 CLK -> clock_detector (VDD) -- FLAG -> shift_control (VDDD detector) +
                             +- STOP -> slot_sequencer (asynchronous clear)
```

The ten level shifters share one shift_control block, which holds the VDDD detector that forces every shifter's output low while VDDD is absent (ABSENT) and the complement of the clock detector's FLAG for the shifters' NAND stages (FORCEB).

Each block is one hand-written SPICE subcircuit in spice/. The file spice/modrail.spice connects them in three levels: `modrail_core` (all blocks but the dividers), `modrail_analog` (with the dividers) and `modrail` (with the sequencer). The sequencer is SystemVerilog in rtl/, synthesised by Yosys onto the kit's stdcells.

## Main results

Every figure below comes from run E, the run of .ci/run on a clean clone at commit f57994e with an empty HOME, in which signoff/erramp.toml and signoff/modrail.toml both ended SIGNOFF PASS and the whole run took 29 min 54 s. The error amplifier is simulated as its extracted layout, every other analog block as its schematic, and the sequencer RTL is co-simulated behind stdcell drivers. Worst is the value nearest its limit over the corners typ, slow_cold and fast_hot, the four outputs and, where stated, five fixed-seed mismatch samples at each corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Channels regulated, every output at 1 mA | 4 | 4 | every corner |
| DC output error, frame average, 1 mA | within ±2.5 % | -0.450 % | fast_hot |
| DC output error with mismatch | within ±2.5 % | -0.638 % | fast_hot, sample 4 |
| Ripple, every output at 1 mA, 2 us slots | at most 15 mV | 9.47 mV | fast_hot |
| Settling 1.5 us after the slot opens | at most 3 mV | 2.10 mV | fast_hot |
| Ripple with 1 us slots (stretch) | at most 8 mV | 6.58 mV | fast_hot |
| Channels regulated, OUT1 at 1 mA and the others unloaded | 4 | 4 | every corner |
| Loop phase margin, 10 uA and 1 mA | at least 50 deg | 69.7 deg | slow_cold, 1 mA |
| Start-up of bias and taps from a 10 us ramp | at most 30 us | 10.07 us | slow_cold |
| DC output shift across VDD 3.0 to 3.6 V | at most 15 mV | 0.210 mV | fast_hot |
| Each output at VDD 3.0 and 3.6 V | within ±2.5 % | 0.275 % | slow_cold |
| Quiescent current, no load, clock running | at most 250 uA | 162.2 uA, without the logic's own 10.1 uA (estimate) | typ |
| Reference buffer phase margin | at least 50 deg | 72.7 deg | fast_hot |
| Model ripple against the transistors | at most 25 % | 15.6 % | slow_cold |
| Logic bench failures, reset test unknowns | 0 | 0, 0 | RTL and gate netlist |
| Routed sequencer: setup slack, hold slack, violations | at least 0, at least 0, 0 | 73.47 ns, 0.117 ns, 0 | slow and fast, 5 % derate |
| Drawn error amplifier: DRC, LVS, loop margin, LU.b and wide-line rule check, two planted faults | clean, match, at least 50 deg, 0, caught | clean, match, 69.7 deg, 0, caught | slow_cold, 1 mA |

Run F, the run of .ci/run on a clean clone at commit 7f07d49 with an empty HOME (comment changes since run E), ended SIGNOFF PASS for both configurations with every figure of this table the same to the digits printed, in 32 min 14 s.

Three planted faults of signoff/modrail.toml were caught in run E and again in run F: the reference buffer's Miller capacitor cut to a quarter, a sequencer that drives the pass device in its hold, and one divider unit drawn 10 um too long. The tests gave 216 passed and 1 expected failure, the listed reset miss.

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

## Datasheet and open items

The datasheet (doc/datasheet.md) gives every figure with its minimum, typical and maximum over the corners, the mismatch worst case, its run and whether it came from the transistors with the drawn and extracted error amplifier, from the model, from a logic simulation or from the routed netlist. Its table of electrical characteristics and its plots come from run E. Its stopped-clock section comes from the review runs of this circuit.

signoff/pending, which CI prints, lists what is still open. Four items carry three recorded attempts: the sequencer logic's VDDD current, for which an estimate from the routed block's power analysis stands in (quiescent_logic), the outputs rising when VDD falls with the outputs charged (power_down), a power-up with RST_N as the only reset (reset_without_power_on) and the charge that an unloaded output near target takes after a starved slot (starved_slot). The others are not yet met or not yet run: the charge into an unloaded output after a clock stop at fast_hot (clock_return_charge), a train of clock stops (clock_stop_train), and the fifth output and load-aware slots (fifth_output, load_aware_slots).

## Setting up and running

You need the machine image of this project (ngspice 45 with its vlnggen script, Verilator 5 and g++, Yosys with read_slang, Icarus Verilog, KLayout with its Python module, the IHP SG13G2 kit under PDK_ROOT) and the sign-off tool `signoff`, which the project uses to judge every figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

To set up a fresh machine and run the main job, building everything from source and signing off:

    bash scripts/install.sh && make signoff

To set up a fresh machine and pass the tests:

    bash scripts/install.sh && make all && make test

CI runs .ci/run, which does both and then `signoff run` on each configuration in signoff/.

## Simulation cost

Each bench runs on one thread. The table gives the wall time and CPU time of every run in run F, the last run of .ci/run, as printed by `python3 scripts/bench_times.py build/signoff/modrail/spec`. Wall time runs from the writing of the run's deck (or command line) to the last write of its log, with eight runs sharing the machine's eight cores, and with the tests and signoff/erramp.toml beside them for the first 7 minutes. CPU time is the analysis time that ngspice reports at the end of each deck; the command benches report none. The whole of .ci/run took 32 min 14 s in run F and 29 min 54 s in run E, against a ceiling of 45 minutes and CI's limit of 120. In run F the spec check of signoff/modrail.toml took 1862 s and its planted faults 49 s; signoff/erramp.toml took about 6 minutes and the tests 5 min 50 s, both beside it. The runs below add up to 12,181 s of CPU (11,510 s in run E), against about 41,600 s in run C (doc/notes/ci-time-ride-through.md).

The frame, frame_1us, frame_light, quiescent and model frame decks co-simulate the sequencer RTL with a hold of 3 clock periods instead of the product's 96, the least count that does not wrap. This is a testbench choice: those rows do not test the power-on hold, which the startup bench covers with the product count. Before commit 569ed07 the Makefile's hold count never reached Verilator, so those decks ran with the wrapper's default of 16 periods.

Each cell gives the wall time and then the CPU time, in seconds.

| Bench | Simulated | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| frame | 60.5 us | 525, 521 | 550, 546 | 528, 525 |
| frame, five mismatch samples at each corner | as frame | 523 to 547, 520 to 543 | 375 to 392, 374 to 391 | 363 to 430, 361 to 429 |
| frame_1us | 31.5 us | 310, 308 | 329, 328 | 279, 278 |
| frame_light | 60.5 us | 373, 372 | 406, 405 | 388, 387 |
| startup | 66 us, product hold | 430, 429 | 460, 459 | 461, 460 |
| quiescent | 36.5 us | 305, 303 | | |
| model | block fits, the model and a 36.5 us transistor frame | 503 wall | 536 wall | 501 wall |
| loop | two AC sweeps for each channel, 10 uA and 1 mA | 41 and 40, 39 and 39 | 41 and 40, 75 and 74 | 38 and 37, 35 and 34 |
| line | four DC sweeps | 21, 20 | 33, 32 | 21, 20 |
| refbuf | one AC sweep | 4, 4 | 5, 5 | 4, 3 |
| flow | the sequencer through the stock OpenROAD flow, no corner | 64 wall | | |
| logic | logic bench and reset test in Icarus, no corner | 54 wall | | |

The frame, frame_1us, frame_light, startup and model frame decks use gear integration, the KLU solver and a relative tolerance of 1e-3, with a source whose corners every 4 ns hold the time steps short through the power-up (doc/notes/ci-time-ride-through.md). Against a tolerance of 1e-4 the frame at typ moved by at most 0.0013 % in DC error, 0.03 mV in ripple and 0.05 mV in settling. The tests run on every core with pytest-xdist.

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
| scripts/ | synthesis, netlist writer, waveform measurements, the model bench and its fits, the logic bench and flow runners, the erramp layout, its picture, the own rule check, the datasheet plots, the bench time collector, the logic power estimate and the power-up step source of the whole-macro benches |
| flow/ | design configuration, constraints, timing and power scripts of the sequencer's stock OpenROAD flow |
| tests/ | pytest cases of the measurements and the rule check, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configurations (the macro and the drawn erramp), the locked limits and the pending list |
| doc/ | datasheet and its plots, design review, layout guide and picture, crossing runs of the blocks, review runs, model records, and notes on design failures |
