# CI time with the ride-through repairs

## What failed

.ci/run must stay under 45 minutes on this machine's 8 cores with the ride-through repairs in. The run of .ci/run on a clean clone at commit 961058e took 102 min 22 s (run C), more than twice that, with the spec check of signoff/modrail.toml alone taking 5546 s. Other simulations shared the machine during it: four review runs for its first 20 minutes and one frame run at a crossing for about 55 minutes.

## Cause

Two things add up. The frame runs of this machine are slower than those recorded for commit 135b53e: the frame deck of 486b3b5, cut to 40 us, took 352 s alone here, where the recorded rates give about 255 s. And the circuit itself costs more time points. Over the first 10 us of the frame deck at typ (power-up, the short hold and the first frames), the run took 128 s and 4992 accepted time points without the clock detector and with the forced level shifters, 189 s and 7255 points with the first detector, and 176 s and 6721 points with its clock complement made on VDDD. The same 20 us with the level shifters of 486b3b5 took 226 s against 262 s with the forced ones. Most of the added points fall within 4 ns of each clock edge, where the detector's timers are emptied and start again. In the CI run, each 64 us frame run took about 1,580 s of CPU with eight runs sharing the cores, against 569 s of wall time for an 84 us frame at 135b53e.

## Fixes so far

- The frame, frame_1us, frame_light, model and quiescent benches run the sequencer RTL with a hold of 16 clock periods, a testbench choice (benches/cosim/rtl_frame.spice). The startup bench keeps the product's 96.
- The tests run on every core (pytest-xdist), which took the test step from about 12 minutes to under 4.
- The detector takes its clock complement from a VDDD inverter (doc/notes/clock-detector.md).

These do not bring the run within 45 minutes, and signoff/pending keeps ci_time open with its figure.
