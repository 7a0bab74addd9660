# Level shifter detector held at "absent" at ss, -40 C

## What failed

The VDDD detector of the level shifter latches ABSENT high through xmhold, a PMOS with the whole VDD on its gate while VDDD is absent. At ss, -40 C, VDD 3.6 V and VDDD 1.08 V the 0.5u/4u hold device sank about as much as the 2u/0.45u sense device could pull down (about 33 uA against 37 uA), so a mismatch sample could keep ABSENT high, every switch open and PG parked while READY was high. On the levelshift_absent bench at that crossing, four of five mismatch samples stopped with a time step too small at 37.9 us, at node in, while VDDD ramped up and the two devices fought.

## Fix

The hold device only has to beat leakage, so it is now 0.3u/40u, under 1 uA. The weak pull-up stack and the preset capacitor are unchanged.

## Result

levelshift_absent with five mismatch samples and levelshift_tran, each at typ, slow_cold, fast_hot, ss_3v0_hot, ff_3v0_hot and ss_3v6_cold (benches/crossings/crossings.toml): every run completed, OUT stayed below 22 mV with VDDD absent and rose to VDD once VDDD was up, and OUT fell 0.62 us after VDDD was removed at ss_3v6_cold. The propagation delays of levelshift_tran stayed within 1.2 to 4.8 ns, with rise and fall differing by at most 2.8 ns.

Later the hold device became a single 0.3u/10u, because the kit's model misbehaves on longer channels and a node inside a stack of two floated (doc/notes/psp-long-channel.md).
