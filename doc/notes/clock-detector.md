# Missing-clock detector

The missing-clock detector (spice/clock_detector.spice) raises FLAG in the VDD domain when CLK has not changed for about half a microsecond, whether it stopped high or low. FLAG drives the FORCE input of the ten level shifters, which then hold every switch open, PG parked and the precharge grounds released. STOP is the same flag at VDDD level for the sequencer's asynchronous clear, so READY falls and the return passes through the synchroniser on the warm-reset path.

```
.subckt clock_detector VDD VDDD VSS CLK FLAG STOP
```

| Port | Domain | Use |
|---|---|---|
| CLK | VDDD input | the 4 MHz clock, read by sg13_hv devices |
| FLAG | VDD output | high while the clock is missing, to FORCE of every level shifter |
| STOP | VDDD output | low only while VDD is up and the clock runs, to the sequencer's asynchronous clear |

## Operation

A reference of its own sets a current of about 0.45 uA as the gate-source voltage of xm1 over ten rhigh units (1.48 Mohm at typ). Two timing capacitors of about 0.12 pF are charged from mirrors of that current. T1 is emptied by an NMOS on CLK whenever CLK is high, and T2 by an NMOS on CK, the clock inverted to VDD level by a pull-down on CLK against a third mirror. On a running clock each timer ramps for at most 125 ns and reaches about 0.4 V. When the clock stops, one timer ramps on until it passes the threshold of the NOR that follows, and FLAG rises a few nanoseconds later.

The timeout is the capacitor times the NOR threshold over the reference current. The current is VGS over R, and VGS falls with temperature as the rhigh falls, so the timeout spreads far less than the rhigh alone (1.45 to 0.62 times its typical value from slow_cold to fast_hot).

FLAG falls through a release delay. HOLD rises at once when the NOR trips, but falls only through a copy of the reference current into about 55 fF, so FLAG stays high for 0.2 to 0.5 us after the first returning edge. The force therefore lets go only after STOP has had time to rise and clear the sequencer, even for a stop that ends just after FLAG rose. The bench prints this margin as clear_time, the time from STOP rising to FLAG falling for a return at the instant FLAG rose.

STOP is made like BIAS_OK in the bias block. An NMOS on RUN (the complement of FLAG) sinks node N against two 0.5u/10u PMOS from VDDD, and two inverters on VDDD buffer N. N is held low only while VDD is up and the clock runs, so STOP is high while VDD is absent or the clock is missing. The pull-up draws 50 to 190 nA from VDDD while the clock runs, and only leakage when it is stopped.

With VDD up and no clock, T1 ramps to VDD and FLAG stays high. The sequencer is held in that state anyway. The reference has a start-up like the bias block's (a weak stack, a sense device on G and a weak kick device on P), which turns off once the reference runs.

## Results

The block bench benches/blocks/clock_detector.sp ramps VDD in 2 us with no clock, runs the clock from 4.125 us, stops it high after the edge at 9.876 us and restarts it with a falling edge at 12.001 us, then stops it low after 15.001 us and restarts it with a rising edge at 17.001 us. FLAG drives ten level shifters with 20 fF of wire each (200 fF in all), and STOP drives a sg13g2_buf_1 and 20 fF. The loads have their own supplies, so the currents below are the detector's alone. Times are to FLAG at half VDD and STOP at half VDDD.

| Figure | typ | typ, 5 samples | slow_cold | slow_cold, 5 samples | fast_hot | fast_hot, 5 samples |
|---|---|---|---|---|---|---|
| FLAG after the last edge, stopped high | 0.504 us | 0.493 to 0.520 us | 0.644 us | 0.627 to 0.665 us | 0.352 us | 0.345 to 0.363 us |
| FLAG after the last edge, stopped low | 0.547 us | 0.536 to 0.564 us | 0.694 us | 0.677 to 0.716 us | 0.378 us | 0.373 to 0.390 us |
| STOP after the last edge, stopped high | 0.574 us | 0.562 to 0.590 us | 0.815 us | 0.794 to 0.836 us | 0.393 us | 0.387 to 0.405 us |
| STOP after the last edge, stopped low | 0.615 us | 0.604 to 0.633 us | 0.864 us | 0.844 to 0.887 us | 0.418 us | 0.413 to 0.431 us |
| FLAG falling after the first falling edge | 0.325 us | 0.286 to 0.394 us | 0.433 us | 0.369 to 0.546 us | 0.227 us | 0.206 to 0.262 us |
| FLAG falling after the first rising edge | 0.297 us | 0.258 to 0.362 us | 0.393 us | 0.331 to 0.505 us | 0.204 us | 0.183 to 0.240 us |
| STOP falling after the first falling edge | 0.319 us | 0.280 to 0.385 us | 0.429 us | 0.365 to 0.540 us | 0.218 us | 0.197 to 0.251 us |
| STOP falling after the first rising edge | 0.290 us | 0.252 to 0.354 us | 0.389 us | 0.327 to 0.499 us | 0.195 us | 0.175 to 0.229 us |
| clear_time, least of the two stops | 228 ns | 191 ns | 224 ns | 165 ns | 164 ns | 143 ns |
| highest FLAG on the running clock | 0.38 uV | 0.40 uV | 0.21 uV | 0.21 uV | 0.76 uV | 0.79 uV |
| VDD current, clock running | 2.49 uA | 2.43 to 2.52 uA | 1.97 uA | 1.92 to 2.00 uA | 3.49 uA | 3.37 to 3.55 uA |
| VDD current, stopped high | 2.10 uA | 2.05 to 2.13 uA | 1.65 uA | 1.61 to 1.68 uA | 2.88 uA | 2.80 to 2.91 uA |
| VDD current, stopped low | 1.67 uA | 1.63 to 1.69 uA | 1.40 uA | 1.37 to 1.42 uA | 2.26 uA | 2.20 to 2.28 uA |
| VDDD current, clock running | 115 nA | 115 to 116 nA | 49 nA | 49 to 50 nA | 189 nA | 188 to 190 nA |
| VDDD current, clock stopped | 15 pA | 15 pA | 83 pA at most | 103 pA at most | 0.21 nA | 0.22 nA |

The runs were made with `signoff sim benches/blocks/blocks.toml clock_detector --corner NAME [--samples 5] -j 1`. FLAG and STOP were high from the end of the VDD ramp until the first clock edges in every run, and FLAG stayed low after each return until the next stop.

FLAG falls one edge after the clock returns (the falling edge after a stop high, the rising edge after a stop low) plus the release delay. The sequencer's synchroniser then restarts cycling through phases A and B. FLAG reached 0.8 uV at most on the running clock, so the detector never tripped on 125 ns halves, and the shortest timeout (0.345 us at fast_hot) is 2.8 times a half period.

## Failures met on the way

The first timer capacitors (12u x 12u) gave a timeout of 0.84 and 0.91 us at typ, because the NOR trips at about 1.9 V rather than half VDD. They are now 9u x 9u.

The start-up first had a 1u/2u kick device. At slow_cold it pulled P to 0.19 V, where xm2 had no drain voltage left, and the operating point had the reference off with the start-up on. The kick device is now 0.5u/10u.

The operating point of one mismatch sample at slow_cold, with every supply at 0 V at the start of the bench, failed with a singular matrix at T2, which has no DC path while VDD is absent. The bench now sets T1 and T2 to 0 V for the operating point (.ic). A whole-macro bench that ramps VDD from 0 V can meet the same failure.

With 50 fF on D, the reference ran a relaxation oscillation after the VDD ramp at typ: G swung between 0.3 and 1.3 V, the start-up fired again on each swing, and FLAG toggled with the clock running. The loop crosses over at gm(xm1) over the capacitance on D, and the follower xm2 makes a second pole with the gates on G, about 230 fF at the time. D now has about 0.3 pF, and the devices on G were reduced to 1u/2u (xm1, xhs) and 2u/1u (xs2).

## Clock complement on VDDD

In the first whole-macro frame run at typ, the detector raised the number of accepted time points of a 10 us stretch (power-up, hold and the first frames) from 4992 without it to 7255 with it, and its run time from 128 s to 189 s. Most of the added points lay in the 30 ns after each falling clock edge, where CK, the clock complement made at VDD level against the 0.45 uA reference, rose slowly through the threshold of the T2 discharge device. CK is now made by a small VDDD inverter (2u/1u), and the T2 discharge device is 4u like that of T1. The same stretch then took 6721 points and 176 s. Over whole frames the detector adds less than over this stretch, because the frame's own switching already sets small steps at each edge.

With the new complement (commit 10c9d13), the block bench with five mismatch samples gave:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| FLAG after the last edge, stopped high | 0.500 to 0.527 us | 0.634 to 0.672 us | 0.353 to 0.371 us |
| FLAG after the last edge, stopped low | 0.529 to 0.557 us | 0.670 to 0.708 us | 0.366 to 0.384 us |
| FLAG falling after the first returning edge | 0.263 to 0.369 us | 0.336 to 0.514 us | 0.188 to 0.246 us |
| clear_time, least | 195 ns | 170 ns | 147 ns |
| highest FLAG on the running clock | 1.04 uV | 0.31 uV | 2.43 uV |
| VDD current, clock running | 2.05 to 2.13 uA | 1.61 to 1.68 uA | 2.85 to 2.99 uA |
| VDDD current, clock running | 184 nA | 111 nA | 273 nA |
