* Channel held in phase C

* The benches that include this file tie the clock detector's flag (FORCE) low, as
* with the clock running, since the held controls stand in for the sequencer.

* controls at VDDD level, channel 1 in phase C until the loop below moves on
vsel1 sel1_src 0 {vddd}
vsel2 sel2_src 0 0
vsel3 sel3_src 0 0
vsel4 sel4_src 0 0
von1 on1_src 0 {vddd}
von2 on2_src 0 0
von3 on3_src 0 0
von4 on4_src 0 0
vequ equ_src 0 0
vdrive drive_src 0 {vddd}
rsel1 sel1_src sel1 1k
rsel2 sel2_src sel2 1k
rsel3 sel3_src sel3 1k
rsel4 sel4_src sel4 1k
ron1 on1_src on1 1k
ron2 on2_src on2 1k
ron3 on3_src on3 1k
ron4 on4_src on4 1k
requ equ_src equ 1k
rdrive drive_src drive 1k

* load on the served channel only
* The load fades out below 0.2 V, so the operating point search cannot drive an output
* far below ground while the supplies are stepped.
vloadon1 loadon1 0 1
vloadon2 loadon2 0 0
vloadon3 loadon3 0 0
vloadon4 loadon4 0 0
bload1 out1 0 i = {iload} * v(loadon1) * 0.5 * (1 + tanh((v(out1) - 0.2) / 0.02))
bload2 out2 0 i = {iload} * v(loadon2) * 0.5 * (1 + tanh((v(out2) - 0.2) / 0.02))
bload3 out3 0 i = {iload} * v(loadon3) * 0.5 * (1 + tanh((v(out3) - 0.2) / 0.02))
bload4 out4 0 i = {iload} * v(loadon4) * 0.5 * (1 + tanh((v(out4) - 0.2) / 0.02))
