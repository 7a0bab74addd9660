# Frame runs voided at fast_hot by a co-simulation time reversal

## What failed

Every frame and frame_1us run at fast_hot, nominal and mismatch samples, printed two lines of 'Error: time reversal (3.1126142e-05->3.112613965e-05) in Icarus Shim VPI!' and ran to its end. Sign-off voids a run that prints an ngspice error, so these rows had no value at fast_hot. The runs at typ and slow_cold printed no such line.

## Cause

The reversals are of about 2 fs, at slot edges, when the analog solver steps back behind the last time that the co-simulated Icarus run has reached. Icarus keeps a simulation time of its own and cannot go back. A timescale precision of 1 fs in place of 1 ps made it worse (13 reversals by a third of the fast_hot run).

## Fix

The whole-macro benches now co-simulate the sequencer RTL with Verilator. `make cosim` builds build/cosim/sequencer_cosim.so with ngspice's vlnggen script, without `--timing`, from the wrapper benches/cosim/sequencer_cosim.v (one 4-bit input vector and one 11-bit output vector, because vlnggen reorders separate ports). Built this way, the model keeps no time of its own and is evaluated only when an input changes, so a step back of the analog solver cannot reverse it.

`signoff sim signoff/modrail.toml frame --corner fast_hot` then ran to its end with no error line in its log, and gave these figures for the nominal run (folder build/signoff/modrail.sim.frame, RTL of commit 12b9d86).

| Figure | fast_hot |
|---|---|
| regulated_channels | 4 |
| dc_error_pct | -0.46 to -0.17 % |
| ripple_mv | 7.5 to 8.7 mV |
| settling_mv | 0.01 to 0.13 mV |

The co-simulator costs nothing that can be seen. Run side by side at typ on the same RTL (commit be3c2c3), the frame bench took 552 s of CPU with Verilator and 557 s with Icarus, and the two gave the same figures to the digits printed. The 469 s of the last sign-off run (Icarus) came from a less loaded machine. The analog solver sets the cost.

## Still open

The d_cosim model prints 'XSPICE time is behind vtime' (57 times in that run). It is a notice, printed when ngspice takes a step that ends about 1 ps before the time at which the co-simulator last produced an output. The Verilator model holds no time, so nothing is lost, and sign-off did not void the run. The five mismatch samples at fast_hot were not run here.
