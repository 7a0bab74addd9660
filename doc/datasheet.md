# modrail datasheet

modrail is a four-output, time-multiplexed low-dropout regulator for IHP SG13G2. One sg13_hv PMOS pass device serves four light-load supply domains of a radio transceiver in turn, in slots of 2 us (1 us with SLOT_1US high). Each output holds its charge on an off-chip 1 uF capacitor between its slots. Every channel has the same feedback divider ratio (beta = 0.5) and its own reference tap, so every channel sees the same loop gain and the 2.5 V output settles as fast as the 1.0 V one. This is the constant-feedback-factor technique of "Multiple-Output Low Drop-Out Regulator With Constant Feedback Factor" (Mo and Kim, 2018, in Korean), section II.3.

| Output | Domain | Voltage | Load | Reference tap |
|---|---|---|---|---|
| OUT1 | synthesizer divider | 1.0 V | up to 1 mA | 0.5 V |
| OUT2 | baseband ADC | 1.2 V | up to 1 mA | 0.6 V |
| OUT3 | digital | 1.5 V | up to 1 mA | 0.75 V |
| OUT4 | LNA bias | 2.5 V | up to 1 mA | 1.25 V |

You supply a 1.2 V reference, a 4 MHz clock, the 1.2 V logic supply and one hold capacitor for each output. Nothing is trimmed.

## Pins

The macro's own floorplan is not drawn yet. Only its error amplifier core is drawn (doc/layout.md), so pin positions are not fixed, and the table gives the pins by function.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply of every sg13_hv device |
| VDDD | supply | 1.08 to 1.32 V | supply of the slot sequencer (sg13g2_stdcell) and the level shifters' inputs |
| VSS | ground | 0 V | common ground |
| VREF | input | 1.2 V | precision reference from the SoC |
| CLK | input | VDDD | 4 MHz slot clock |
| RST_N | input | VDDD | asynchronous reset, active low |
| SLOT_1US | input | VDDD | 0 selects 2 us slots, 1 selects 1 us slots, taken at the next frame |
| READY | output | VDDD | high while the sequencer steps the slots |
| OUT1 to OUT4 | output | see above | regulated outputs, each to its own 1 uF hold capacitor |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 105 | C |
| VREF | | 1.2 | | V |
| CLK frequency | | 4 | | MHz |
| Load current of each output | 0 | | 1 | mA |
| Hold capacitor of each output | | 1 | | uF |
| ESR of each hold capacitor | | 0.2 | | ohm |

The sign-off corners are typ (tt, 3.3 V, 27 C, VDDD 1.2 V), slow_cold (ss, 3.0 V, -40 C, VDDD 1.08 V, resistors, capacitors and bipolars at their worst case) and fast_hot (ff, 3.6 V, 105 C, VDDD 1.32 V, best case).

## Slot timing

The channels are served in the order 1, 2, 3, 4. A slot is 8 clock periods, or 4 with SLOT_1US high, and has three phases.

| Phase | From slot start | What happens |
|---|---|---|
| A, break | 0 to 125 ns | every output switch is open and the pass device's gate is parked at VDD |
| B, equalise | 125 to 250 ns | the amplifier inputs are tied to half the incoming output, its output is preset, and the pass device is released while every switch is still open |
| C, conduct | 250 ns to slot end | the channel's switch is closed and the channel regulates as an ordinary LDO |

Every timing figure counts from the start of phase A. A frame of four slots lasts 8 us (4 us with 1 us slots), so each output sags by its load current times 6 us over its hold capacitor between its slots (6 mV at 1 mA).

## Start-up, reset and power sequencing

After power-up the sequencer holds every output switch open until BIAS_OK (an internal flag of the bias block that says the bias runs and VDD is above about 2.6 V) and RST_N have both been high for 96 clock periods (24 us). READY then rises and slot 1 opens. The hold lets the reference taps settle before any output is served.

BIAS_OK low is the sequencer's power-on reset. It is low whenever VDD is absent, and when VDD comes up before VDDD it follows VDDD only through an inverter of sg13_hv devices. A later reset on RST_N alone (BIAS_OK staying high) opens every switch at once, with or without a clock, and restarts cycling within three clock periods of its release without a new hold. A power-up of the sequencer with BIAS_OK already high and RST_N as its only reset is outside this order, and the reset test shows that it leaves the end of the hold undetermined.

You can ramp VDD and VDDD in either order. With VDDD absent, every level shifter holds its switch open and the pass device's gate parked. Apply the loads after READY rises, or allow for the charge-up time below.

When VDD falls while the hold capacitors are charged, the output switches' wells and gate-off levels follow VDD, and the outputs are not isolated. A review run at typ with VDD falling from 3.3 V to 0 in 10 us raised OUT1 to 1.0800 V (8.0 % above target) and OUT2 to 1.2184 V (1.5 %) while OUT4 discharged into VDD, losing 1239 nC (doc/review-runs/power_down.txt, commit a648689). With the supply opened instead (VDD decaying through 1 kohm and 10 nF), OUT4 held VDD at about 1.5 V and OUT1, OUT2 and OUT3 rose 5.4, 4.3 and 3.4 % above target by 114 us after the supply opened, the end of the run (doc/review-runs/power_release.txt, commit a648689). Remove or discharge the loads' supplies before VDD, or keep the loads on OUT1 to OUT3 tolerant of that rise. This item is open. Three supplies for the switch gates and wells that follow the highest voltage were tried and taken back (doc/notes/power-down-joins-outputs.md).

## READY and a stopped clock

READY is high while the slots are being stepped. A missing-clock detector in the VDD domain watches CLK. When no edge has come for 0.35 to 0.71 us (block bench clock_detector at the three corners with five mismatch samples, commit 10c9d13), it opens every output switch, parks the pass device's gate and lets go of the precharge grounds, whatever the sequencer holds, and clears the sequencer, so READY falls. While the clock is stopped no output is served, and each output sags at its load current over its hold capacitor (1 mV/us at 1 mA) plus its divider current (2.5 to 6.25 uA). When the clock returns, the detector lets go 0.19 to 0.55 us after the first returning edge, and cycling restarts with slot 1 through phases A and B and without the power-on hold.

| Figure, review runs with a 200 us stop (OUT1 and OUT2 unloaded, OUT3 and OUT4 at 10 uA) | typ | fast_hot | Unit |
|---|---|---|---|
| Flag after the last edge, stopped low in a phase B / high in a phase C | 521 / 488 | 352 / 335 | ns |
| READY low after the last edge | 589 / 557 | 392 / 376 | ns |
| Highest level-shifted control (ONi, SELi, EQ, DRIVE) from 1.5 us into the stop | 0.7 nV | 0.17 uV | |
| Charge into each output over the stop | -494 to -1258 | -540 to -1375 | pC |
| Rise of OUT1 and OUT2 before the flag | 0.048 at most | 0.084 at most | mV |
| READY again after the return | 1.11 / 0.98 | 0.86 / 0.98 | us |
| Channels regulated over the six frames after the return | 4 / 4 | 4 / 4 | |
| Charge into an output that opened its slot above target, after the return | 0 / 0 | 123 / 139 (OUT1) | pC |

The figures come from the review runs clock_stop_low_b and clock_stop_high_c at commit b4c5145 with the extracted error amplifier (doc/review-runs/). At fast_hot the unloaded OUT1 takes up to 139 pC in slots that open above target after the return, as it does without a stop in frame_light at fast_hot, and this stays open in signoff/pending. A train of short stops has not been run.

## Electrical characteristics

These figures come from **run E**, the run of .ci/run on a clean clone at commit f57994e with an empty HOME, in which the sign-offs of signoff/modrail.toml and signoff/erramp.toml both ended SIGNOFF PASS. The error amplifier is simulated as its extracted layout and every other block as its schematic, with the sequencer's RTL co-simulated behind stdcell drivers on transistors. Rows marked model come from the real-number model, fitted in the same run to block simulations at the same corner. Run B, the run at commit 135b53e before the clock detector, the forced level shifters and the new sequencer, gave every row within 0.05 of these figures in its own unit, except the model's ripple error (15.7 %) and the quiescent current (163.3 uA).

Min and Max are over the corners typ, slow_cold and fast_hot and over the four outputs; Typ is the range over the four outputs at typ. The mismatch column is the worst of five fixed-seed mismatch samples at each of the three corners, with the corner and sample; the other rows were not simulated with mismatch.

| Parameter | Conditions | Limit | Min | Typ | Max | Mismatch worst | Unit | Run, source |
|---|---|---|---|---|---|---|---|---|
| DC output error, frame average | every output at 1 mA, 2 us slots | -2.5 to 2.5 | -0.450 | -0.400 to -0.156 | -0.134 | -0.638 (fast_hot, sample 4) | % | E, transistors |
| Ripple, peak to peak | every output at 1 mA, 2 us slots | at most 15 | 7.93 | 8.24 to 9.01 | 9.47 | 9.51 (fast_hot, sample 4) | mV | E, transistors |
| Settling: worst deviation from 1.5 us after the slot opens to its end | every output at 1 mA, 2 us slots | at most 3 | 0.85 | 1.36 to 1.82 | 2.10 | 2.11 (fast_hot, sample 4) | mV | E, transistors |
| Charge entering an output already above target in its slot | every output at 1 mA | none | 0 | 0 | 0 | 0 | pC | E, transistors |
| Channels regulated and refreshed in order | every output at 1 mA | 4 | 4 | 4 | 4 | 4 | | E, transistors |
| DC output error, frame average | every output at 1 mA, 1 us slots | | -0.368 | -0.300 to -0.122 | -0.096 | | % | E, transistors |
| Ripple, peak to peak | every output at 1 mA, 1 us slots | at most 8 (stretch) | 4.74 | 4.90 to 6.01 | 6.58 | | mV | E, transistors |
| DC output error, frame average | OUT1 at 1 mA, OUT2 to OUT4 unloaded | | -0.450 | -0.400 (OUT1), -0.006 to -0.002 (OUT2 to OUT4) | 0.005 | | % | E, transistors |
| Ripple, peak to peak | OUT1 at 1 mA, OUT2 to OUT4 unloaded | | 1.24 | 8.42 (OUT1), 1.53 to 2.63 (OUT2 to OUT4) | 8.66 | | mV | E, transistors |
| Charge entering an output already above target in its slot | OUT1 at 1 mA, OUT2 to OUT4 unloaded | none | 0 | 0 | 32.7 (fast_hot) | | pC | E, transistors |
| Loop phase margin | one channel held in conduct, 1 mA | at least 50 | 69.7 | 82.5 to 86.1 | 90.9 | | deg | E, transistors |
| Loop phase margin | one channel held in conduct, 10 uA | at least 50 | 89.6 | 89.9 to 90.0 | 90.0 | | deg | E, transistors |
| Loop crossover frequency | 1 mA | | 261 | 352 to 410 | 583 | | kHz | E, transistors |
| Loop crossover frequency | 10 uA | | 5.0 | 8.2 to 12.2 | 18.5 | | kHz | E, transistors |
| Error amplifier DC gain | in the loop bench, 10 uA and 1 mA | | 49.1 | 50.4 to 51.6 | 53.3 | | dB | E, transistors |
| Start-up: bias and every tap within 1 % of final | from the start of a 10 us supply ramp | at most 30 | 10.01 | 10.04 | 10.07 | | us | E, transistors |
| READY rising | from the start of a 10 us supply ramp | | 31.6 | 32.6 | 33.9 | | us | E, transistors |
| READY after the last tap is within 1 % | | above 0 | 21.6 | 22.6 | 23.8 | | us | E, transistors |
| Line: DC output shift across VDD 3.0 to 3.6 V | every output at 1 mA | at most 15 | 0.155 | 0.170 to 0.184 | 0.210 | | mV | E, transistors |
| Each output at VDD 3.0 V and 3.6 V against its target | every output at 1 mA | -2.5 to 2.5 | -0.026 | 0.000 to 0.238 | 0.275 | | % | E, transistors |
| Quiescent current, VDD and VDDD, no load, clock running | typ only, without the VDDD current of the sequencer's own logic | at most 250 | | 162.2 | | | uA | E, transistors |
| Reference buffer phase margin | with its tap string | at least 50 | 72.7 | 81.8 to 85.9 | 90.0 | | deg | E, transistors |
| Reference buffer gain margin | with its tap string | | 14.0 | 16.4 to 16.7 | 17.4 | | dB | E, transistors |
| Model ripple against a transistor frame made in the same bench | every output at 1 mA | at most 25 | 0.47 | 0.47 to 10.5 | 15.6 | | % | E, model and transistors |
| Ripple, peak to peak | every output at 1 mA | | 7.32 | 7.55 to 8.97 | 9.34 | | mV | E, model |
| Charge-up from zero to within 1 % of target | every output at 1 mA, from READY | | 289 | 441 to 1191 | 1846 | | us | E, model |
| Failures of the self-checking sequencer bench | Icarus, RTL and synthesised netlist | 0 | | 0 | | | | E, logic simulation |
| Unknown outputs after reset | Icarus, reset test | 0 | | 0 | | | | E, logic simulation |
| Worst setup slack of the routed sequencer, 5 % derate | slow and fast stdcell corners | at least 0 | 73.47 (slow) | | 74.21 (fast) | | ns | E, routed netlist |
| Worst hold slack of the routed sequencer, 5 % derate | slow and fast stdcell corners | at least 0 | 0.117 (fast) | | 0.350 (slow) | | ns | E, routed netlist |
| Routing and antenna violations of the sequencer | | 0 | | 0 | | | | E, routed netlist |

The output noise is in its own section below. The error amplifier's own sign-off (DRC, LVS, the loop margin of the drawn core, the project's rule check and two planted faults) is in doc/layout.md; its drawn core measures 69.0 by 232.3 um (16,032 um2).

## Plots

The plots are drawn by scripts/datasheet_plots.py (`make datasheet-plots`) from the waveforms and tables of a sign-off run folder. Those below were drawn from run E's frame, loop and startup folders, with the error amplifier as its extracted layout and the other blocks as their schematics.

![Outputs over the last two frames](datasheet/outputs.png)

Each output's deviation from its target over the last two whole frames of the frame bench, every output at 1 mA and 2 us slots, at typ, slow_cold and fast_hot (run E). Each output rises in its own slot and sags at 1 mV/us between its slots.

![Loop gain and phase](datasheet/loop.png)

Loop gain and phase of each channel held in conduct at typ, at 1 mA and at 10 uA (run E).

![Start-up](datasheet/startup.png)

VDD, the reference taps and READY after a 10 us supply ramp at the three corners (run E). The spikes on the taps after READY fall at the slot edges, where the amplifier's tap switches change channel; their size was not measured here.

![Error amplifier layout](erramp_layout.png)

The drawn error amplifier core (doc/layout.md).

## Output noise

ngspice has no periodic noise analysis and its devices are silent in a transient run, so the output noise is an estimate from a .noise analysis of one channel held in phase C at 1 mA with its 1 uF hold capacitor (benches/noise.sp). It leaves out the sampling of the slot loop, the folding of noise above the 125 kHz frame rate and the noise of VREF.

| Output | 10 Hz to 100 kHz | 10 Hz to 1 MHz |
|---|---|---|
| OUT1 (1.0 V) | 34.0 uV rms | 81.5 uV rms |
| OUT2 (1.2 V) | 34.4 uV rms | 87.7 uV rms |
| OUT3 (1.5 V) | 35.0 uV rms | 98.9 uV rms |
| OUT4 (2.5 V) | 37.0 uV rms | 129.7 uV rms |

These figures come from the review run noise at typ, with the error amplifier as its extracted layout and the other blocks as their schematics, at commit 94b80c2 (doc/review-runs/noise.txt, `make review-noise`). No other corner was run. They are an estimate of the noise that the loop adds while it conducts, not a measured periodic figure.

## Records from the model

A real-number SystemVerilog model of the slot loop (rtl/model/modrail_model.sv) runs the real sequencer RTL with each channel's hold capacitor, ESR and load, the switch resistance, the pass stage's current against EAO and VSD with its current limit, and the error amplifier's gain, offset, poles, slew rates and preset level. The model bench (scripts/model_bench.py) fits these parameters to block simulations of the macro at the same corner, runs the model, and compares its ripple with a transistor frame run that it makes itself. The charge-up and the light-load records below are too long for a transistor run and come from the model alone.

The records were made by `make model-records` at commit b9d7080, with the error amplifier as its extracted layout and the other blocks as their schematics in the block fits (doc/model-records/). Every figure in this table comes from the model.

| Record | typ | slow_cold | fast_hot |
|---|---|---|---|
| Charge-up from zero, every output at 1 mA, time from READY until within 1 % of target: OUT1, OUT2, OUT3, OUT4 | 441, 539, 684, 1191 us | 633, 778, 988, 1846 us | 289, 355, 452, 775 us |
| Highest excursion above target during charge-up | 0.11 % (OUT4) | 0.14 % (OUT4) | 0.06 % (OUT4) |
| 1,000 frames with OUT1 at 1 mA and the others unloaded: end-of-slot value against target in the last frame, OUT1 to OUT4 | -0.26, +0.85, +0.84, +3.97 mV | -0.29, -0.69, -0.43, +4.14 mV | -0.46, +5.79, +5.19, +5.75 mV |
| Drift of the end-of-slot values over the last 100 of those frames | below 0.00002 mV a frame | below 0.00002 mV a frame | below 0.00002 mV a frame |

An output charges at the pass device's current limit (about 14 mA at typ) for the conduct phase of its slot, less its load over the whole frame, so OUT4 takes longest. The review run ch1_from_zero on the transistors (typ, commit 8d7551f), with only OUT1 starting from zero, brought OUT1 within 1 % of target 346 us after READY against the model's 441 us, so the model's charge-up is slower than the circuit. The cause of that difference was not looked into. Unloaded outputs settle a few millivolts above target, where the charge that the loop puts in at the start of each slot equals what the divider draws in a frame.

## Open items

These items are open in the project's pending list (signoff/pending), which every sign-off run prints:

- Power-down with charged outputs: VDD falling from 3.3 V to 0 in 10 us raises OUT1 8.0 % and OUT2 1.5 % above target (limit 2.5 %) in the review run at a648689, because the output switches' wells and off-levels follow VDD (see Start-up, reset and power sequencing).
- Quiescent current of the sequencer's logic: the quiescent figure leaves out the VDDD current of the sequencer's own stdcell logic, because every transistor run of it stops with a time step too small at a clock edge. The routed block's power analysis with the activity of a gate-level run estimates it at 10.05 uA over whole frames at typ, plus 0.09 uA into the level shifter inputs (make logic-power, doc/logic-power.txt).
- Recovery after a starved slot: after a slot that ends far below target (an output 1 V low, an overload or a short), the next channel opens with the error amplifier's folded branch cut off and takes up to 389 pC into an output that is above target (review run starved_out4 at typ). Three fixes in the folded branch are recorded in doc/notes/erramp-starved-slot.md, none of them in the circuit: the last restored the branch and passed the error amplifier's sign-off, but the unloaded output still took 32 to 53 pC in slots that open above target, the charge that the preset current gives an unloaded output near target.
- After a clock stop at fast_hot, the unloaded OUT1 takes up to 139 pC in slots that open above target (see READY and a stopped clock). A train of short clock stops has not been run.
- Power-up with RST_N as the only reset: with BIAS_OK already high while VDDD comes up, the end of the hold is undetermined in the gate netlist. BIAS_OK is low during every VDDD ramp of the power-on order above. A reset on RST_N alone has to keep a finished hold finished (warm reset) and an unfinished one unfinished, so it cannot also settle an unknown one; three changes to the logic were tried and taken back (doc/notes/reset-without-power-on.md).
- The fifth output and load-aware slots, which the specification names as later work, are not built.

Two further differences are known but not on that list: the model brings OUT1 from zero to within 1 % in 441 us at typ with every output starting from zero, where the transistor run ch1_from_zero, with only OUT1 starting from zero, took 346 us (cause not looked into), and the macro's own floorplan and pin positions are not drawn, only its error amplifier.
