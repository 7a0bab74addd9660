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

Every figure below comes from the schematic, before the error amplifier was drawn, in the run of `signoff run signoff/modrail.toml` that .ci/run made on a clean clone at commit 7b70338, whose run folders held each bench's own figures. An earlier run at commit 65cbd8f, before the RST_N ramp of the frame benches was mended, gave the same figures to the digits quoted here. Per-channel figures are the worst of the four channels. Mismatch figures are the worst of five fixed-seed samples. A dash means the run gave no value. Rows that are not met stand in signoff/pending with their reasons.

The error amplifier is now drawn, and every bench of signoff/modrail.toml simulates its extraction in place of its schematic and estimated wire loads. Only the loop bench and the frame bench at typ have been run that way so far (their figures are in doc/layout.md), so the figures below are still those of the schematic. The drawn core, its own sign-off configuration signoff/erramp.toml and its figures are described in doc/layout.md.

| Row | Limit | typ | slow_cold | fast_hot | Mismatch, typ and slow_cold |
|---|---|---|---|---|---|
| Channels regulated (frame) | 4 | 4 | 4 | - | 4 |
| DC error, frame average | within ±2.5 % | -0.41 % | -0.36 % | - | -0.65 % |
| Ripple, 2 us slots | 15 mV | 9.3 mV | 9.5 mV | - | 9.6 mV |
| Settling 1.5 us after the slot opens | 3 mV | 0.45 mV | 0.50 mV | - | 0.50 mV |
| Loop phase margin, 10 uA and 1 mA | 50 deg | 83.3 deg | 73.2 deg | 89.6 deg | not run |
| Error amplifier DC gain (loop bench) | 48 to 54 dB | 50.5 to 51.7 dB | 52.0 to 53.5 dB | 49.2 to 49.9 dB | not run |
| Start-up, bias within 1 % of final and every tap within 1 % of nominal, outside slot switching | 30 us | 39.2 us | - | - | not run |
| READY less the last tap within 1 % | above 0 | -6.5 us | - | - | not run |
| Line shift, VDD 3.0 to 3.6 V | 15 mV | 0.08 mV | 0.07 mV | 0.10 mV | not run |
| Quiescent current, VDD and VDDD | 250 uA | 376.5 uA | not run | not run | not run |
| Reference buffer phase margin | 50 deg | 82.9 deg | 87.0 deg | 73.6 deg | not run |
| Ripple, 1 us slots (stretch) | 8 mV | 6.2 mV | 5.7 mV | - | not run |
| Channels regulated, channel 1 at 1 mA and the others unloaded | 4 | 3 | not run | not run | not run |

The frame runs at fast_hot gave no value because ngspice reported a time reversal in the Icarus co-simulation. The start-up figure was not met because the equaliser tied the 0.5 V tap to the divider of the still uncharged OUT1 during the hold, which pulled the taps 22 % low until slots began, and the start-up run at slow_cold stopped with a time step too small at 7.3 us.

Since that run the sequencer is co-simulated with Verilator, the feedback switches close with the output switch, and the start-up bench runs with KLU to more than a dozen slots after READY while the outputs charge from zero. Each tap is judged against its nominal voltage (0.5, 0.6, 0.75, 1.2 and 1.25 V). Every tap is switched into the amplifier in every slot and dips by up to 50 % in phase B while the outputs are still empty, so after READY a tap is judged only from 1 us after EQ rises to 250 ns before the next EQ rise, and it must be within 1 % of nominal there in every slot. A tap held low or still settling fails. Single runs of these benches, outside a sign-off run, gave the figures below.

| Run | typ | slow_cold | fast_hot |
|---|---|---|---|
| startup settle_us (limit 30 us) | 10.06 us | 10.11 us | 10.02 us |
| startup ready_margin_us (limit above 0) | 22.56 us | 23.77 us | 21.60 us |
| frame regulated_channels, nominal | 4 | not run | 4 |

The typ start-up run was made before KLU was added to the bench. The fast_hot frame run used the RTL of commit 12b9d86, before the reset and slot 1 changes. The quiescent current of the VDDD supply holds the stdcell drivers of the co-simulated sequencer but not its logic. The printed EAO excursion in the first 200 ns of phase C reads 0.51 to 0.80 V at typ against the 0.3 V that the design review asks for. The design review and its status are in doc/design_review.rst.

## Setting up and running

You need the machine image of this project (ngspice 45 with its vlnggen script, Verilator 5 and g++, Yosys with read_slang, Icarus Verilog, KLayout with its Python module, the IHP SG13G2 kit under PDK_ROOT) and the sign-off tool `signoff`, which the project uses to judge every figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

To set up a fresh machine and run the main job, building everything from source and signing off:

    bash scripts/install.sh && make signoff

To set up a fresh machine and pass the tests:

    bash scripts/install.sh && make all && make test

CI runs .ci/run, which does both and then `signoff run` on each configuration in signoff/.

## Simulation cost

Each bench runs on one thread. The times are the wall time of each run at typ in the sign-off run above, where eight runs shared the eight cores, so they are close to CPU time. The whole sign-off run took 25 minutes, and all of .ci/run 25 minutes.

| Bench | Simulated | Time at typ |
|---|---|---|
| frame | 84 us, sequencer co-simulated | 469 s |
| frame_1us | 56 us, sequencer co-simulated | 384 s |
| frame_light | 84 us, sequencer co-simulated | 474 s |
| startup | 40 us, sequencer co-simulated | 53 s (66 us with KLU: 357 s at slow_cold, 372 s at fast_hot) |
| quiescent | 52 us, sequencer co-simulated | 103 s |
| loop | four AC sweeps a load | 10 s |
| line | four DC sweeps | 14 s |
| refbuf | one AC sweep | under 1 s |

A whole run of signoff/erramp.toml (DRC, LVS, extraction, the loop bench at three corners, the rule check and the planted layout fault) took 79 s with `-j 2`.

The sequencer on the kit's stdcell transistors ran at about 10 s a simulated microsecond alone (benches/blocks/sequencer.sp), which is why the long benches co-simulate its RTL. The co-simulation now runs on Verilator. Run side by side at typ on a loaded machine, the frame bench took 552 s of CPU with Verilator and 557 s with Icarus, with the same figures.

## Files

| Path | Contents |
|---|---|
| spice/ | block subcircuits and the top |
| rtl/ | slot sequencer |
| benches/ | sign-off decks, with block benches in benches/blocks/ |
| benches/cosim/ | the RTL wrapper and stdcell drivers that the whole-macro benches co-simulate with Verilator |
| benches/rtl/ | the sequencer's self-checking testbench, run by `make rtl_check` on the RTL and on the synthesised netlist |
| scripts/ | synthesis, netlist writer, waveform measurements, the erramp layout, its picture and the own rule check |
| tests/ | pytest cases of the measurements and the rule check, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configurations (the macro and the drawn erramp), the locked limits and the pending list |
| doc/ | design review, layout guide and picture, crossing runs of the blocks, and notes on design failures |
