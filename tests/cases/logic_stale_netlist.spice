* Sequencer netlist of a stale build, one inverter short of the synthesised cells

.subckt slot_sequencer VDD VSS CLK RST_N SLOT_1US BIAS_OK SEL1 SEL2 SEL3 SEL4 ON1 ON2 ON3 ON4 EQ DRIVE READY
xc0 n1 CLK VDD VSS sg13g2_inv_1
xcw0 n1 VSS cparasitic c=3f
.ends slot_sequencer
