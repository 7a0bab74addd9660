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

In phase B the incoming reference tap drives both amplifier inputs through the equaliser, EAO is preset to the replica level VX, and PG is released from its park while every output switch is still open. After power-on the sequencer holds SEL1 and EQ high with every switch open until BIAS_OK and RST_N have both been high for 96 clock periods, then raises READY and opens slot 1 in phase C. BIAS_OK stays low until the bias runs and VDD is above about 2.6 V. A later reset restarts cycling within three clock periods without a new hold, and SLOT_1US is taken at the start of a frame. READY reflects the sequencer only: if CLK stops, one output switch may stay closed and the other outputs are not served.

## Results

RESULTS_TABLE

## Setting up and running

You need the machine image of this project (ngspice 45, Yosys with read_slang, Icarus Verilog, the IHP SG13G2 kit under PDK_ROOT) and the sign-off tool `signoff`, which the project uses to judge every figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

To set up a fresh machine and run the main job, building everything from source and signing off:

    bash scripts/install.sh && make signoff

To set up a fresh machine and pass the tests:

    bash scripts/install.sh && make all && make test

CI runs .ci/run, which does both and then `signoff run` on each configuration in signoff/.

## Simulation cost

CPU_TABLE

## Files

| Path | Contents |
|---|---|
| spice/ | block subcircuits and the top |
| rtl/ | slot sequencer |
| benches/ | sign-off decks, with block benches in benches/blocks/ |
| benches/cosim/ | the RTL wrapper and stdcell drivers that the frame benches co-simulate |
| scripts/ | synthesis, netlist writer and the waveform measurements |
| tests/ | pytest cases of the measurements, with their inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and notes on design failures |
