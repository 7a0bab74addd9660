# Error amplifier layout

The error amplifier (subcircuit erramp in spice/erramp.spice) is the drawn core of modrail. The script scripts/layout_erramp.py places the kit's SG13_dev PCells from a placement table and routes them, and `make gds` writes build/gds/erramp.gds. The GDS is never committed. `make picture` redraws doc/erramp_layout.png from it.

![erramp layout](erramp_layout.png)

## Floorplan

The core is built of rows, each with a routing channel above it. The resistors sit at the bottom, outside the thick gate oxide, and the MOS rows above them share one ThickGateOx region.

| Row | Kind | Contents |
|---|---|---|
| 0 | resistors | rhigh load (4 segments of 72.5 um) and rppd load (20 segments of 76 um) |
| 1 | NMOS | tap switches, equaliser, preset, NMOS bias devices |
| 2 | NMOS | precharge select switches, the PB switch and the four precharge ground switches |
| 3 | NMOS | folding sinks, interdigitated in 5 units each, with a dummy at each end |
| 4 | NMOS | NMOS input pair as ABBA with dummies, NMOS cascodes |
| 5 | PMOS | tap switches, equaliser, preset, bias and cascode bias, PMOS tail, and the replica follower in a well of its own at VXM |
| 6 | PMOS | top mirror with dummies, PMOS cascodes, replica pass device |
| 7 | PMOS | PMOS input pair as ABBAABBA with dummies, in a well at TAILP |

A device named n times in the placement table is drawn as n equal units that each carry 1/n of its width and fingers, so every finger keeps the width and length of the schematic. A dummy has its gate, source and drain on its bulk, and LVS drops it. The resistors are drawn as straight PCell segments in series, which LVS merges. The extra contact heads add about 0.1 % to the rhigh half and 0.3 % to the rppd half.

Every MOS unit carries three Metal2 bars (source, drain and gate), and each bar rises on its own Metal3 column to a Metal4 track in the channel above its row. Nets that reach more than one row are joined by vertical Metal5 trunks. Each row has a tie strip below and above its devices (ptap1 for NMOS, ntap1 in every well), joined by Metal2 at both ends. Every port is labelled on its Metal4 track in the top cell.

## Adding a device

When the schematic gains a device, add its name to a row of ROWS in the script. The script stops with a list of unplaced or unknown names when the table and the netlist differ, and it stops when a device does not split into the units asked for. Resistor segments are set in SEGMENTS, and their count must divide the length exactly.

## Checks

signoff/erramp.toml lists erramp as its only cell and holds it to DRC, LVS and the loop phase margin of every channel with the extracted core. The loop deck includes the schematics of the other blocks itself, so the same deck serves signoff/modrail.toml, where the erramp now has its layout key and every bench simulates its extraction.

scripts/rule_check.py measures two rules of the specification on the drawn GDS and prints `lu_b_violations` and `wide_space_violations`. It exits non-zero when it cannot read the layout, the extracted netlist does not define the cell, or a required layer holds no shapes.

| Rule | Measured |
|---|---|
| LU.b | every part of an N+ area (Activ without pSD) outside NWell lies within 20 um of a contacted P+ tie outside NWell |
| Metal1 | space of at least 0.22 um beside a line wider than 0.3 um over a run above 1 um, and 0.6 um where width and run pass 10 um |
| Metal2 to Metal5 | space of at least 0.24 um beside a line wider than 0.39 um over a run above 1 um, and 0.6 um where width and run pass 10 um |
| TopMetal2 | space of at least 5 um beside a line wider than 5 um over a run above 50 um |

Note that the LU.b reading is stricter than the kit's deck, which passes an N+ area as soon as any part of it is within reach. The reach is grown with a 256-sided polygon inside the 20 um circle, so a point up to about 2 nm inside the limit can be flagged, but none beyond it passes. The spacing is measured edge to edge, so a notch inside one wide shape counts as well.

Two planted faults are [[fault]] entries of signoff/erramp.toml. tests/faults/short_tie_strips.patch draws each tie strip as a 1 um square at the left end of its row, and the latchup_reach row catches it. tests/faults/erramp_load_tenfold.patch draws the rhigh half of the gain-setting load ten times too long, and drawn_phase_margin catches it (22.7 deg at slow_cold and 1 mA in `signoff run signoff/erramp.toml --only faults` at commit 7833884).

## Results

These come from `signoff run signoff/erramp.toml` in the run of .ci/run on a clean clone at commit 135b53e (SIGNOFF PASS for erramp), and equal those of the runs at commit 1d39cec and at commit c45b55d, the first whose loop deck reads the loop gain with a voltage and a current injection (doc/notes/loop-voltage-injection.md). Each phase margin range spans the four channels.

| Item | typ | slow_cold | fast_hot |
|---|---|---|---|
| DRC, kit deck | clean | | |
| LVS | match | | |
| Loop phase margin at 10 uA, extracted core | 89.9 to 90.0 deg | 89.6 to 89.8 deg | 90.0 deg |
| Loop phase margin at 1 mA, extracted core | 82.5 to 86.1 deg | 69.7 to 75.4 deg | 89.0 to 90.9 deg |
| LU.b violations, own script | 0 | 0 | 0 |
| Wide-line spacing violations, own script | 0 | 0 | 0 |

The planted faults were caught in the same run: short_tie_strips gave 22 LU.b violations and erramp_load_tenfold 26.0 deg (25.95) at slow_cold and 1 mA. With voltage injection alone, in the run at commit 6bcca50, the margins at 1 mA were 80.3 to 81.9, 67.4 to 70.4 and 88.1 to 89.3 deg, and erramp_load_tenfold gave 22.7 deg. The figures before the precharge switches were added, in `signoff run signoff/erramp.toml -j 2` at an earlier commit, were 81.2 to 82.8, 68.4 to 71.4 and 88.6 to 89.9 deg at 1 mA.

The schematic with estimated wire loads gave a worst margin of 83.3, 73.2 and 89.6 deg at the three corners (the sign-off run of .ci/run at commit 7b70338, before the core was drawn), so the extraction costs about 3 deg at typ, 6 deg at slow_cold and 1.5 deg at fast_hot. The loop bench of signoff/modrail.toml, which also simulates the extracted core, gave the same margins at all three corners in the same run of .ci/run as the table above (worst 80.3, 67.4 and 88.1 deg).

Every frame run of signoff/modrail.toml simulates the extracted core, and their figures at the three corners and with mismatch are in the README. In single runs at commit 886d387, before the precharge switches, the frame bench at typ took about 13 minutes of wall time on the extracted core and 526 s on the schematic without wire loads, on the same shared machine, with a worst DC error of -0.42 % on both: the extraction lengthens every frame-based bench by about half.

The first drawn core measured 69.0 by 215.3 um (14,861 um2 in signoff's figure), with 47 devices drawn as 71 units, of which 8 are dummies, and its extraction held about 980 fF of wiring capacitance. With the nine precharge switches it measures 69.0 by 232.3 um (16,032 um2), with 56 devices in 80 units and 1066 fF of wiring (`signoff run signoff/erramp.toml -j 2` at commit c5c07e6). The figures for EAO and the inputs below are from the first core. EAO carries 42 fF (the schematic estimated 30 fF), and the amplifier inputs INR and INF carry 115 and 123 fF, of which 35 and 47 fF couple to TAILP. That difference of 12 fF between the two inputs has not yet been weighed against the equaliser's charge balance.
