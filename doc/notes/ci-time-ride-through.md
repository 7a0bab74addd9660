# CI time with the ride-through repairs

## What failed

.ci/run must stay under 45 minutes on this machine's 8 cores with the ride-through repairs in. The run of .ci/run on a clean clone at commit 961058e took 102 min 22 s (run C), more than twice that, with the spec check of signoff/modrail.toml alone taking 5546 s. Other simulations shared the machine during it: four review runs for its first 20 minutes and one frame run at a crossing for about 55 minutes. The next run after commit 9b3341d passed in 93 min.

## Cause

Three things add up. The frame runs of this machine are slower than those recorded for commit 135b53e: the frame deck of 486b3b5, cut to 40 us, took 352 s alone here, where the recorded rates give about 255 s. The circuit costs more time points: over the first 10 us of the frame deck at typ, the run took 128 s and 4992 accepted time points without the clock detector and with the forced level shifters, 189 s and 7255 points with the first detector, and 176 s and 6721 points with its clock complement made on VDDD. And about two thirds of the CPU time goes into the PSP model's evaluation (a profile of a frame run at typ), which scales with the number of transistors, of which the ten level shifters held 380 of about 670.

A finding on the way: the frame benches never ran with a shorter hold. The Makefile passed `-GHOLD_CYCLES` on the command line of `ngspice -b vlnggen`, which took it as an option of its own and dropped it ("invalid option -- 'G'" in build/cosim/vlnggen_frame.log), so the frame library kept the wrapper's default of 16 periods whatever FRAME_HOLD_CYCLES said.

## Fixes

- One shift_control block now holds the VDDD detector and the FORCE inverter that each level shifter carried (doc/notes/levelshift-shared-controls.md). The frame deck at typ over 12 us went from 191 s to 146 s of CPU with the same number of time points.
- The frame, frame_1us, frame_light, model frame and startup decks run at reltol 1e-3 in place of 1e-4, with gear integration and rshunt 1e12. A PWL source with a corner every 4 ns holds the time steps short through the power-up, from 0.3 to 1.6 us in the frame decks and from 0.3 to 12 us in the startup deck, whose supplies ramp in 10 us (scripts/power_up_steps.py, written into build/steps by `make steps`).
- The Makefile writes the hold count into a copy of the frame wrapper, and the frame benches run with a hold of 3 periods, the least that does not wrap. The frame and frame_light decks run for 60.5 us, frame_1us for 31.5 us, the model frame and the quiescent bench for 36.5 us each, enough for seven whole frames after READY (four for the model, and the three-frame window of the quiescent bench).
- The clock-stop review decks, which use the frame library, stop the clock 3.5 us earlier, so that it still stops in phase B of slot 1 and in phase C of slot 2 of the third frame. Both decks cut to 21.5 us at typ (after run E) showed ON1 never rising in that slot 1 and ON2 opening 0.56 us after the stop in slot 2, with the flag 520.5 ns after the stop in phase B, as in the record at b4c5145 (521 ns). The whole review runs were not repeated.
- The quiescent bench keeps its own deck at the simulator's default tolerance and its sparse solver: with KLU its start stopped at 1.71 us with a time step too small.
- .ci/run runs the tests and both sign-offs side by side, and prints each log when it ends. signoff/modrail.toml lists its benches longest first.

## Result

Run D, .ci/run on a clean clone at commit 2b03fb6, ended red: signoff/erramp.toml found no operating point for its loop bench at slow_cold, 10 uA, after the shared level-shifter controls came in, and so could not catch its planted load fault (doc/notes/levelshift-shared-controls.md). It was stopped after 25 minutes, when 16 of its 18 frame runs had ended after 421 to 604 s of wall time each.

Run E, .ci/run on a clean clone at commit f57994e with an empty HOME, was green in 29 min 54 s: SIGNOFF PASS for signoff/erramp.toml (both planted faults caught) and for signoff/modrail.toml (19 of 19 rows, 3 of 3 faults), and 216 tests passed with the one listed miss. Install and build took under a minute, the tests 6 minutes and signoff/erramp.toml about 7 minutes beside the macro's sign-off, whose spec check took 1718 s and faults 54 s. Its runs add up to 11,510 s of CPU, against about 41,600 s in run C. Run F, the same at commit 7f07d49 (comment changes since run E), was green in 32 min 14 s with the same sign-off table to every digit printed; its runs add up to 12,181 s of CPU. The README gives the time of every bench of run F.

| Figure of run E against run C | Run C | Run E |
|---|---|---|
| frame, each run, CPU | 1,296 to 1,625 s | 348 to 540 s |
| frame_light, each run, CPU | 1,283 to 1,344 s | 338 to 354 s |
| startup, each run, CPU | 1,036 to 1,095 s | 362 to 398 s |
| model, each run, wall | 1,293 to 1,418 s | 417 to 461 s |
| DC error, worst with mismatch | -0.678 % | -0.638 % |
| ripple, worst | 9.52 mV | 9.47 mV |
| settling, worst | 2.11 mV | 2.10 mV |
| quiescent current at typ | 165.6 uA | 162.2 uA |

## Solver settings tried

Each row is the frame deck at typ over its first 12 us, alone or beside a few other runs, unless it says otherwise. "Starts" are runs to 4 us at each corner and mismatch sample.

| Settings | Result |
|---|---|
| gear, reltol 1e-4 (sign-off settings before) | 8181 points, 191 s |
| the same with the shared level-shifter controls | 8246 points, 146 s |
| trapezoidal, reltol 1e-4 | singular matrix at the start (node inside a level shifter's NAND) |
| trapezoidal, reltol 1e-4, rshunt 1e12 | 5978 points, 121 s |
| gear, reltol 1e-4, xtrtol 25 | 5320 points, 121 s |
| gear, reltol 3e-4 | 5659 points, 124 s |
| trapezoidal, reltol 1e-3, rshunt 1e12 | 2780 points, 42 s, but 5 of 10 starts stopped with a time step too small between 1.03 and 1.34 us |
| gear, reltol 1e-3 | stopped at 1.04 us at typ |
| gear, reltol 1e-3, itl4 40 | 6 of 9 starts stopped |
| reltol 1e-3 set with `option` after `stop` and `resume` at 4 us | no effect, 8254 points |
| chgtol 1e-13 or 1e-12 in place of reltol | stopped at 1.32 us, singular matrix |
| reltol 1e-3 with the clock detector replaced by sources, gear or trapezoidal | 12 of 12 starts completed |
| reltol 1e-3 with FLAG driving a capacitor in place of the level shifters' FORCE | 6 of 6 starts completed |
| the clock detector on a plain resistor reference, trapezoidal reltol 1e-3 | 8 of 9 starts stopped |
| the same with a Schmitt trigger on HOLD | 9 of 9 starts stopped |
| the clock started at 1.625 us, after the supplies | 1 of 9 (trapezoidal) and 3 of 9 (gear) stopped, at the release |
| a pulse train with a corner every 4 ns | no breakpoints set, no effect |
| a PWL source with a corner every 8 ns, 0.3 to 2.1 us, trapezoidal | 1 of 21 starts stopped (frame_1us at typ) |
| a PWL source with a corner every 4 ns from 0.2 to 2.5 us, trapezoidal | 9 of 9 starts completed |
| a PWL source with a corner every 4 ns from 0.3 to 2.1 us, gear, hold of 16 periods | 24 of 24 starts completed (18 frame, 3 frame_1us, 3 frame_light) |
| a PWL source with a corner every 4 ns from 0.3 to 1.6 us, gear, hold of 3 periods | 24 of 24 starts completed, about 2700 points to 4 us against 3600 with the source to 2.5 us |
| the startup deck at gear, reltol 1e-3, corners every 4 ns from 0.3 to 12 us | 3 of 3 corners completed, settle_us 10.04, 10.07 and 10.01 (typ, slow_cold, fast_hot) |
| gear, reltol 2e-3, corners to 2.5 us | 18 of 18 starts completed, but against reltol 1e-3 settling moved by up to 0.21 mV and the drift of OUT1 at typ read 1.4 uV/us |
| the stdcell buffers of the co-simulation wrapper replaced by inverters, the inversion done in the event domain | 6202 points and 107 s against 6257 points and 107 s, so the buffers stayed |

The starts stop where the clock detector lets the ten level shifters go at power-up, while the steps are 15 to 20 ns long. The detector's FLAG rises while VDD is low and falls about 0.3 us after the timers first see the clock, so the release is part of every power-up.

Trapezoidal integration at reltol 1e-3 was faster than gear but not accurate enough. Over the whole 64 us frame at typ it moved settling by up to 0.32 mV against gear at reltol 1e-4, read a drift of 6 uV/us on OUT2 where gear at 1e-4 read 0.001, and at fast_hot counted 653 pC of kick charge into OUT1 where every other setting read none. Gear at reltol 1e-3 against gear at 1e-4, both at typ on the shared controls: DC error within 0.0013 %, ripple within 0.03 mV, settling within 0.05 mV, drift 0.04 against 0.001 uV/us.
