# Sequencer reset through the clock, and slot 1 straight in phase C

## What failed

The sequencer RTL of commit 12b9d86 took RST_N only through its synchroniser. With CLK stopped in phase C of channel 2, RST_N low left ON2 and DRIVE high, and a RST_N pulse shorter than a clock period was kept or lost by its phase. After the power-on hold and after every reset it opened slot 1 straight in phase C, raising DRIVE together with ON1, so the PG release kick that phase B absorbs in every other slot went into OUT1. The testbench benches/rtl/slot_sequencer_tb.sv, run on that RTL, reported 432 failures, the first being slot 1 opening with SEL1, ON1 and DRIVE already high.

## Cause

Every flop of the old RTL was cleared by BIAS_OK alone, and RST_N reached the slot logic only as the output of the synchroniser. The hold state (SEL1 and EQ high) was also the state from which slot 1 opened, and the ANDs of rising-edge and falling-edge flops that make SEL1 and EQ cannot make a pulse low shorter than a clock period, so there was no break between the hold and the conduct phase.

## Fix

RST_N and BIAS_OK together clear the two-stage release synchroniser at once, and its output is the asynchronous reset of every slot flop, so a reset opens every switch and parks PG with no clock while its release stays synchronous. The reset values are the hold. The hold counter restarts with the release, and only BIAS_OK low clears the flag that ends the hold, so a later reset restarts cycling without the 96-period hold.

On the falling clock edge before slot 1 the falling-edge flops drop to zero, which drops SEL1 and EQ, and the next rising edge raises READY and opens slot 1 with phases A and B like every other slot. The break after the hold is therefore 250 ns instead of 125 ns. SEL1 rises in the hold, so DRIVE takes channel 1 from its own pair of flops that the reset clears, and a reset only lowers the terms of DRIVE.

| Check | Result |
|---|---|
| `make rtl_check`, RTL and synthesised netlist | 1304 checks, no failure, on both |
| READY after BIAS_OK and RST_N | rising edge 97 |
| 1 us RST_N pulse in phase C | hold at once, slot 1 opened 692 ns after the release |
| RST_N with CLK stopped high and low | hold at once, cycling restarted with the clock |
| sequencer_cosim block bench, typ | break 125 ns before READY, phase B 125 ns, ON1 250 ns after READY |
| sequencer_cosim block bench, typ, 1 us RST_N pulse | ON4 and DRIVE low 0.54 ns after RST_N, READY again 2.3 periods after the release |

The pytest cases in tests/test_sequencer_rtl.py run the testbench on the RTL and on four broken copies (READY one edge early, no break before slot 1, switches opened by the clock, the hold repeated after a reset), each of which must fail.

## Still open

Glitch freedom rests on the structure of the logic, which the zero-delay testbench cannot see. The transistor-level sequencer (benches/blocks/sequencer.sp) is the run that shows the controls at the stdcell outputs.
