# Level shifter force moved to the output stage

## What failed

The level shifter's only forced-low path was xmforce, which pulls QB to ground while VDDD is absent. That is enough when IN is low, because nothing then holds Q down. Design review finding 39 describes the case that it cannot handle: with the clock stopped in phase B, VDDD is present and SEL1, EQ and DRIVE are high, so the 8u input pull-down holds Q low against the force. OUT stays high, PG is never parked, EQ keeps every precharge divider grounded, and each forced shifter draws 60 to 100 uA through its latch.

## Cause

A force that acts on the latch has to beat the 8u pull-down, which was sized to win against the latch at ss, -40 C with 1.08 V on its gate. No reasonable force device beats it at every corner, and the fight costs current from VDD for as long as the clock stays stopped.

## Fix

The level shifter has a new last port, FORCE (VDD level, active high), which acts in the output stage and leaves the latch alone:

| Stage | Before | Now |
|---|---|---|
| O1 (OUT side) | inverter of Q | NOR of Q and FORCE, series PMOS 4u each |
| B1 (OUTB side) | inverter of QB | NAND of QB and FORCEB, series NMOS 2u each |
| FORCEB | | inverter of FORCE inside the block, 2u/1u |

FORCE high pulls O1 low and B1 high, so OUT falls and OUTB rises whatever the latch holds. The series devices are twice as wide as the inverter devices they replace, so the unforced delays stay as they were. xmforce and the VDDD detector are unchanged, so OUT is still low whenever VDDD is absent. The FORCE input is 8 um of gate at 0.45 um length.

The missing-clock detector (spice/clock_detector.spice) drives FORCE. Tie FORCE to VSS in a bench that does not need it.

## Result

The new bench benches/blocks/levelshift_force.sp holds IN high, asserts FORCE at 200 ns through 1 kohm with 2 ns edges and releases it at 600 ns, with 2 pF on each output. The crossings ff_3v6_cold and ss_3v0_hot are defined in benches/blocks/levelshift_force.toml. Times run from FORCE at half VDD to OUT below a tenth of VDD and to OUTB above nine tenths.

| Run | OUT low | OUTB high | OUT high after release | VDDD current forced | VDD current forced |
|---|---|---|---|---|---|
| typ | 1.28 ns | 1.40 ns | 1.45 ns | 0.1 pA | 0.382 uA |
| ff_3v6_cold, 5 mismatch samples | 1.00 to 1.01 ns | 0.96 to 0.97 ns | 1.06 to 1.07 ns | 2.5 fA at most | 0.619 to 0.622 uA |
| ss_3v0_hot, 5 mismatch samples | 1.73 to 1.76 ns | 2.07 to 2.08 ns | 2.02 to 2.04 ns | 8.5 pA at most | 0.224 to 0.225 uA |

The VDD current while forced equals the unforced one to within 0.6 nA. It is the pull-up stack of the VDDD detector, which every level shifter draws with VDDD up.

With FORCE tied low, levelshift_tran and levelshift_absent at typ, and levelshift_tran at slow_cold, were run on the new file and on the file before the change:

| Figure | typ before | typ now | slow_cold before | slow_cold now |
|---|---|---|---|---|
| tpd_out_rise | 1.44 ns | 1.47 ns | 1.81 ns | 1.85 ns |
| tpd_out_fall | 3.28 ns | 3.58 ns | 4.46 ns | 4.72 ns |
| tpd_outb_fall | 2.48 ns | 2.46 ns | 2.79 ns | 2.78 ns |
| tpd_outb_rise | 2.18 ns | 2.21 ns | 3.35 ns | 3.40 ns |
| rise_fall_difference_out | 1.83 ns | 2.11 ns | 2.65 ns | 2.88 ns |
| t_release_after_vddd_off (levelshift_absent) | 228 ns | 229 ns | | |

The static currents of both benches and every output level of levelshift_absent are the same to the digits printed.

levelshift_absent was also run on the new file at slow_cold and, with five mismatch samples, at ss_3v6_cold (benches/crossings/crossings.toml). OUT stayed below 8.4 mV during the ramp and near 0 V with VDDD absent, rose to VDD once VDDD was up in every sample, and fell 89 ns (slow_cold) and 11 to 20 ns (ss_3v6_cold) after VDDD was removed.
