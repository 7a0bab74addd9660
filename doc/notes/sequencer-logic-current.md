# Sequencer logic current from the routed block

The slot sequencer draws its own VDDD current in the stdcells of the routed block. No transistor-level run of the stdcell netlist gets through whole frames, because ngspice stops with a time step too small at a clock edge (Tool notes, section "The sequencer on stdcell transistors", and the note "Time step too small with the transistor-level sequencer"). The figures below are therefore an estimate. They come from OpenROAD's power analysis of the routed block at typ, with the switching activity of a gate-level simulation.

## Running it

Run `make all` and `make flow` first, then `make logic-power`. The target writes doc/logic-power.txt with the commit, every command and the figures, and prints the figures as `name = number` lines. It keeps its work files in build/logic-power, or in the folder that you give as `LOGIC_POWER_DIR`. The script stops with an error when the routed block is older than the RTL, when a cell has no Verilog model, when a simulation fails its checks, when OpenROAD cannot read the VCD, when any pin lacks an activity from it, or when the internal or switching power is zero.

## How the estimate is made

flow/power_tb.sv simulates the routed netlist (6_final.v) in Icarus with the kit's stdcell Verilog models and `-DFUNCTIONAL`, so every gate switches without delay and the activity holds no glitches. Every cell in 6_final.v has a model. The routed netlist lists no fill, tap or antenna cells, which stay in the database, so no empty module was needed. The script would write empty modules for fill, decap and tap cells if a later netlist listed them.

The bench applies what the macro does in normal operation. VDDD has no counterpart in a gate simulation and counts as up from the start. RST_N rises at 0.301 us and BIAS_OK at 0.501 us, as in the sequencer block bench, while STOP and SLOT_1US stay low. The 4 MHz clock switches at the middle of each 2 ns edge. READY rose 96.5 periods after BIAS_OK. The bench dumps the block's ports and every cell's pins over one of two windows.

| Window | Span | Clock periods |
|---|---|---|
| Hold | 5 to 20 us, the window of the transistor hold reading | 60 |
| Frames | four whole frames, from one frame after READY | 128 |

flow/power.tcl reads the typical Liberty, the routed database, the SDC and the SPEF, then the VCD with `read_vcd -scope power_tb/sequencer`. All 490 pins took their activity from the VCD in both windows. The same analysis also runs on the synthesised netlist without wires over the hold window, because that is the netlist of the transistor runs.

## Results

Current from VDDD at 1.2 V, in uA.

| Netlist and window | Internal | Switching | Leakage | Total |
|---|---|---|---|---|
| Routed, hold | 7.94 | 1.34 | 0.03 | 9.31 |
| Routed, frames | 8.60 | 1.43 | 0.03 | 10.05 |
| Synthesised without wires, hold | 6.79 | 0.20 | 0.02 | 7.01 |

The outputs also charge the inputs of the ten level shifters, which the power analysis leaves out. flow/level_shift_load.sp drives one copy of the load in benches/include/sequencer_logic.spice (the 2u, 1u and 8u sg13_hv gates and 20 fF of wire) with a 2 ns edge at typ. It draws 45.4 fC per rising edge, or 37.9 fF at 1.2 V. The script counts each rise of SEL1 to SEL4, ON1 to ON4, EQ and DRIVE in the VCD at that charge. It is an estimate apart from the table above.

| Window | Output rises | Level shifter inputs (uA) |
|---|---|---|
| Hold | 0 | 0 |
| Frames | 64 | 0.09 |

No output moves in the hold, since SEL1 and EQ stay high until READY.

## Comparison with the transistor hold reading

The sequencer block bench (benches/blocks/sequencer.sp) measures the VDDD current of the synthesised netlist on stdcell transistors over the same 5 to 20 us of the hold, as `ihold_logic_ua`. The Tool notes, section "The sequencer on stdcell transistors", give 3.75 to 3.77 uA from its runs, and the comparison below takes 3.7 to 4.3 uA as the range of that reading. The routed estimate of 9.31 uA is 2.2 to 2.5 times that. Two parts of the gap are visible in the figures.

The clock tree, the buffers that the flow inserted and the routed wires add 2.3 uA, the difference between the routed and the synthesised netlist. The transistor runs have none of these, because they simulate the synthesised netlist.

The flops add most of the rest. In the typical Liberty the CLK pin of sg13g2_dfrbpq_1 has six internal power tables with a `when` condition and a seventh without one. The six conditions together cover every state with the reset released. The debug output of the power analysis (`sta::set_debug power 2`, kept in each window's log) shows that OpenSTA weights the seventh table by a duty of 1 and adds it to the conditional table that holds. The script sums such tables wherever a pin also has conditional ones.

| Netlist and window | Total | From tables without a condition | Total without them |
|---|---|---|---|
| Routed, hold | 9.31 | 3.69 | 5.62 |
| Routed, frames | 10.05 | 3.70 | 6.35 |
| Synthesised without wires, hold | 7.01 | 3.75 | 3.27 |

Almost all of that share comes from the 35 flop CLK pins. If the seventh table only stands for states that no condition covers, it should add nothing here, and the synthesised netlist's 3.27 uA lies 0.4 to 1.0 uA below the transistor reading. With the seventh table added, the same netlist gives 7.01 uA, 2.7 to 3.3 uA above it. This work does not settle which reading the Liberty intends.

For the quiescent figure in normal operation, the routed frames window gives 10.05 uA as OpenSTA reports it, or 6.35 uA without the tables that have no condition, and the level shifter inputs add 0.09 uA to either.

## Limits

- The gate simulation has no delays, so glitches and their power are missing.
- The clock port takes its drive from the SDC's sg13g2_buf_4, so the first clock buffer sees that cell's fast edge rather than a 2 ns one.
- The SDC's 10 fF on each output is part of the switching power, and the level shifter estimate counts its full 37.9 fF again on top. The overlap is 0.02 uA in the frames and nothing in the hold.
- The load copy ties the drains of its devices to their sources, as the transistor bench does, so the Miller charge of the real level shifter's inverter and latch is missing.
- Only the typ corner ran.
