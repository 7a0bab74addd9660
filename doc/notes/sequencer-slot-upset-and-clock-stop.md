# Sequencer slot upsets and the return from a stopped clock

## What failed

The sequencer of commit 486b3b5 held the slot in a one-hot register that rotated at each slot end, and ON and SEL were copied from it. It stayed one-hot only by induction from reset. After an upset that left two bits set, two output switches closed together in every phase C until the next reset, and a register left at 0000 served nothing while READY stayed high (design review, finding 34). That RTL also had no way to hear a stopped clock, so the state that froze in mid-slot returned to the switches with the clock, without phases A and B (finding 40).

The logic bench with the cases below was run on that RTL, with a `stop` port added that nothing used and its registers renamed to the names that the bench upsets. It gave 2728 failures. 668 of them were two selects or two switches together (the first two-switch case was `sel 0110 on 0110` after slot_rise was upset to 0110), and every STOP case failed because the outputs stayed frozen and then came back in mid-slot.

## Cause

The slot register was its own next state, so nothing reloaded a legal value. ON and SEL both took their bits from that one register, so a single upset reached both.

## Fix

The slot is held in a 2-bit binary channel counter, which has no illegal value. Every register that the controls are built from is reloaded from the counter at each of its own clock edges, so an upset lasts one period at most.

| Register | Clock edge | Loaded with | Used in |
|---|---|---|---|
| channel | rising | channel + 1 at each slot end | every register below |
| slot_rise | rising | the decoded channel, at every edge | SEL |
| on_rise | rising | the decoded channel from the end of phase B to the slot end, else 0 | ON |
| slot_fall | falling | the decoded channel, at every edge (0 at the break before slot 1) | SEL, ON |

SEL is slot_rise AND slot_fall, and ON is on_rise AND slot_fall. The rising-edge and falling-edge registers are loaded from the counter independently of each other, so one upset register can at worst move one control for one period, and it can never close two switches. Each control still has one input that changes at any edge, as the glitch rule asks. Synthesis names each flop after its register (`rename -wire` in scripts/synth.ys), so that the logic bench can upset the flops of the netlist by name.

STOP joins RST_N and BIAS_OK in the asynchronous clear. STOP high opens every switch, parks PG, drops READY and returns SEL1 and EQ to the hold, with no clock. Its release passes through the two-stage synchroniser, so the return opens slot 1 with phases A and B. The hold flag is cleared only by BIAS_OK low, so a stop after the hold returns within three clock periods. A stop during the power-on hold restarts the hold count from the release, as a RST_N pulse in the hold does, because the hold had not ended.

## Checks

The logic bench (benches/logic/logic_tb.sv) runs every case on the RTL and on the synthesised netlist, in `make rtl_check` and in `make logic`.

| Case | What it checks |
|---|---|
| STOP in phases A, B and C of slot 2 (C with the clock stopped high and low), 2 us and 1 us slots | the frozen controls 1 us after the clock stops; ON, DRIVE and READY low at once when STOP rises; no control change and no clock edge for 5 us; no pass current and no output rise; READY on the third edge after STOP falls; the next frame from slot 1, phases A and B included |
| STOP in the power-on hold, clock stopped high with 1 us slots and low with 2 us slots | the hold outputs steady while stopped; READY on edge 97 after STOP falls; the next frame |
| Upsets of slot_rise, slot_fall and on_rise to each of the 12 values that are not one-hot, 36 cases, in phase A, B or C in turn, 1 us slots | the upset reaches the outputs as the AND of the upset register with the others; never two SEL or two ON; READY unchanged; a whole frame after the upset slot with exactly one SEL in the right phases |

The RTL is upset by a force released at once, so the register holds the value until its next edge. The netlist flops are forced from the upset to 1 ns after their next edge. Bit 0 of slot_rise and slot_fall resets to one, which synthesis builds from a clearing flop between inverters, so the bench forces the complement on those two flops. While a register is upset, the bench does not require ON to have its select, DRIVE and no EQ, and it allows zero-width glitches on EQ and DRIVE, because one upset flop can break those for up to one period. An upset of slot_rise to 1100 in phase A of slot 1 showed why: it raised SEL4 again, and at the next falling edge SEL4 fell as channel 1's DRIVE pair rose, a zero-width low on DRIVE.

| Run | Result |
|---|---|
| `bash scripts/logic_bench.sh` | RTL 5452 checks, netlist 5460 checks, 0 failures on both; reset test 0 unknown outputs on both |
| Same bench, RTL with slot_fall copied from slot_rise | `sel 0101 on 0100 together` and more, on the RTL and on its synthesised netlist |
| sequencer_cosim block bench at typ, product library | READY 96.5 periods after BIAS_OK; ON and DRIVE low and READY low 0.54 ns after STOP rises; READY 2.5 periods after STOP falls; ON1 first, 250 ns after READY, phase B 125 ns |
| Same deck with benches/cosim/rtl_frame.spice (FRAME_HOLD_CYCLES 16) | READY 16.5 periods after BIAS_OK; STOP and return figures as above |
| `signoff sim benches/blocks/blocks.toml sequencer --corner typ`, transistor netlist with the STOP pin | stopped at 16.0 us, in the hold, with a time step too small at logic_clk, the failure that the tool notes record for this bench |
| `make test` | 186 passed and the listed miss (reset without power-on) failed as expected, in 686 s, most of it in the logic bench runs of 27 to 55 s each |
| `make flow` | 0 routing and 0 antenna violations; setup slack 73.47 ns (slow) and 74.21 ns (fast); hold slack 0.350 ns (slow) and 0.117 ns (fast); 114 cells after the flow's synthesis, 35 of them flops, 157 placed cells |

The two block bench runs were made by hand with ngspice in a folder of their own, with the typ corner of benches/blocks/blocks.toml (tt models, 27 C, VDDD 1.2 V, xtrtol 7), because no sign-off configuration lists that deck. Its RST_N pulse at 40.3 us is aimed at channel 4 with the product hold, so with the frame library it falls in another slot and reset_open_ns measures a later ON4 edge.

## Still open

While STOP is high the sequencer sits in the hold, with SEL1 and EQ high, so the precharge dividers stay grounded for as long as the clock is stopped unless the level shifters' force holds EQ low. That drain is about 12.5 uA from OUT4 on top of its own divider.
