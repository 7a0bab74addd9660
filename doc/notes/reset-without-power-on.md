# Power-up with RST_N as the only reset

## What fails

The reset test run with BIAS_OK high from power-up and RST_N as the only reset (benches/logic/reset_tb.sv with WITHOUT_POWER_ON, on the synthesised netlist) ends with 66 unknown outputs: all 11 outputs in each of its six scenarios (the clock running, stopped low and stopped high, each twice). This was run at commit cb58efd with the three-line runner below. The counted reset test, which starts from BIAS_OK low, has 0 unknown outputs on the RTL and on the netlist.

## Cause

The hold flag (hold_done) is cleared only by BIAS_OK low, so that a warm reset on RST_N alone restarts cycling within three clock periods without a new 96-period hold, as the specification asks. With BIAS_OK never low the flag starts unknown, and nothing but its own history can set it.

The behaviour asked for cannot be built without a power-on reset. After a hold that has ended (flag 1), a RST_N pulse must restart at once. After BIAS_OK rises with RST_N low, or a RST_N pulse falls inside the hold (flag 0), the hold must run its 96 periods after the release. A reset on RST_N alone therefore has to keep both values of the flag, and any logic that keeps 0 as 0 and 1 as 1 keeps an unknown as unknown. Only a signal that is low at every power-up can set the flag, and in the macro that is BIAS_OK: it is low while VDD is absent, and with VDD up first it follows VDDD only through an inverter of sg13_hv devices (design review, finding 27).

## Attempts

Each was made on a copy of the RTL of commit cb58efd, synthesised with `make rtl`, and run with `bash scripts/logic_bench.sh` (logic bench and counted reset test, RTL and netlist) and with the reset test on the netlist with WITHOUT_POWER_ON, as in tests/test_logic_bench.py. None is in the RTL.

| Attempt | Reset test with RST_N only (netlist) | Logic bench failures | Counted reset test |
|---|---|---|---|
| Present RTL | 66 unknown outputs | 0 | 0 |
| 1. RST_N clears the flag as BIAS_OK does | 0 | 443: the 1 us warm reset took a new hold, slot 1 opened 2943 ns after the release | 0 |
| 2. A second flag, cleared by BIAS_OK low and set on any clock edge with RST_N low, lets a reset on RST_N alone skip the hold | 44: 0 with the clock running, 11 in each scenario with the clock stopped during the reset | 2: a RST_N pulse inside the hold that follows a BIAS_OK drop ended it, READY on edge 3 instead of 97 | 0 |
| 3. RST_N low for four clock edges counts as a cold reset and clears the flag | 44: 0 with the clock running, 11 in each scenario with the clock stopped | 443: the 1 us warm reset is four periods long, so it took a new hold | 0 |

Attempts 2 and 3 trade the unknowns with a running clock for a broken warm reset or hold, and neither resolves a reset made with the clock stopped, which the specification also asks for (RST_N with CLK stopped opens every switch at once).

## Status

Out of reach without a power-on reset that RST_N is not. The case stays a listed miss in tests/test_logic_bench.py and a row of the pending list with its figure of 66 unknown outputs. BIAS_OK low is the sequencer's power-on reset, as the datasheet states.

## Runner

    C=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    iverilog -g2012 -DFUNCTIONAL -DWITHOUT_POWER_ON -o wpo.vvp -s reset_tb build/rtl/slot_sequencer.v $C/sg13g2_stdcell.v $C/sg13g2_udp.v benches/logic/reset_tb.sv
    vvp -n wpo.vvp
