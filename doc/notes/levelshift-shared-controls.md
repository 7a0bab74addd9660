# Level shifter controls shared by all ten shifters

## What failed

Each of the ten level shifters carried its own VDDD detector (a sense NMOS, a stack of eight weak PMOS, a hold device, a PRESENT inverter and a preset gate capacitor) and its own FORCE inverter: 15 of its 38 transistors. Every frame run of the whole macro spends most of its CPU time in the PSP model, and the shifters held 380 of the macro's roughly 670 PSP instances. The ten detectors also drew ten weak-stack currents from VDD, 0.22 to 0.54 uA each.

## Cause

Nothing in a detector is specific to its shifter: all ten watch the same VDDD, and all ten FORCE inverters see the same FORCE.

## Fix

A new block, shift_control (spice/shift_control.spice), holds one VDDD detector, an inverter of PRESENT that drives the ABSENT line, and an inverter of FORCE that drives the FORCEB line. The level shifter has two new ports, FORCEB and ABSENT (spice/levelshift.spice), and keeps its own xmforce and its NOR and NAND force stages. modrail_core instantiates one shift_control and loads each line with 100 fF of estimated wire besides the ten shifters' gates.

The block benches (levelshift_tran, levelshift_absent, levelshift_force, clock_detector and pass_stage_tran) now instantiate shift_control and load ABSENT and FORCEB with the gates of the other shifters and 150 fF of wire, 190 fF in all.

## Result

The frame deck at typ, run for 12 us alone with the settings of that time (gear, reltol 1e-4), took 146 s of CPU and 8246 time points against 191 s and 8181 points before the change. The whole 64 us frame at typ gave the same figures to within 0.0001 % in DC error and 0.001 mV in ripple and settling.

Block benches on the new files, by `signoff sim` (benches/blocks/blocks.toml, benches/blocks/levelshift_force.toml and benches/crossings/crossings.toml):

| Bench | Corners | Result |
|---|---|---|
| levelshift_force | ff_3v6_cold and ss_3v0_hot, five mismatch samples each | OUT below a tenth of VDD 1.00 to 1.75 ns and OUTB above nine tenths 1.51 to 2.91 ns after FORCE, OUT back 1.06 to 2.05 ns after release, VDDD current 8.8 pA at most |
| levelshift_force | typ, slow_cold, fast_hot | OUT low 1.28 to 1.34 ns, OUTB high 1.95 to 2.30 ns |
| levelshift_absent | ss_3v6_cold, five mismatch samples | OUT below 8.6 mV during the VDD ramp, at VDD once VDDD is up, low 62 to 81 ns after VDDD is removed |
| levelshift_absent | typ, slow_cold, fast_hot | OUT at most 38 mV during the ramp (fast_hot), low 138 to 481 ns after VDDD is removed |
| levelshift_tran | typ, slow_cold, fast_hot | delays 1.2 to 4.7 ns, unchanged to the digits printed |
| clock_detector | typ, slow_cold, fast_hot, five mismatch samples each | FLAG 0.35 to 0.71 us after the last edge, never on a running clock, STOP clears the logic at least 147 ns before the force lets go |

pass_stage_tran at typ, run through a configuration that adds it to benches/blocks/blocks.toml, printed the same figures as on the files before the change, to within 0.4 ps in its switching times.

OUTB now rises about 0.5 to 0.8 ns later under FORCE, because FORCEB comes from one inverter for twenty gates, against the 30 ns that the level shifters are allowed. With VDDD up the shared detector draws 0.36 to 0.62 uA from VDD, where the ten detectors drew 2.2 to 5.4 uA.

## Loop bench operating point

The first run of `signoff run signoff/erramp.toml` on the new files (.ci/run at commit 2b03fb6) found no operating point for the loop bench at slow_cold, 10 uA: dynamic and true gmin stepping, source stepping and the transient search all failed, and the AC run stopped at node xcore.xshiftctl.abs. The other corners and loads converged. benches/loop.sp now starts the search with the shared detector in its VDDD-present state (ABS and ABSENT at 0 V, PRESENT at VDD), as it already did for the bias core. With that nodeset the loop bench at slow_cold gave 89.58 to 89.78 deg at 10 uA and 69.73 to 75.44 deg at 1 mA (`signoff sim signoff/erramp.toml loop --corner slow_cold`), within a degree of the margins recorded in doc/notes/erramp-starved-slot.md.
