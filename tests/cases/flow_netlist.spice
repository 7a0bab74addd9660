.subckt slot_sequencer VDD VSS CLK RST_N SLOT_1US BIAS_OK SEL1 SEL2 SEL3 SEL4 ON1 ON2 ON3 ON4 EQ DRIVE READY
xc0 n18_abc_682_new_n76 n17_abc_682_auto_ff_cc_792_flip_bits_654 VDD VSS sg13g2_inv_1
xc1 n19_abc_682_auto_rtlil_cc_3488_NotGate_6 CLK VDD VSS sg13g2_inv_1
xc2 n21_abc_682_new_n78 cycle_2 VDD VSS sg13g2_inv_1
xc3 n22_abc_682_new_n79 READY VDD VSS sg13g2_inv_1
xc4 n24_abc_682_new_n80 hold_done_0 VDD VSS sg13g2_inv_1
xc5 n26_abc_682_new_n81 hold_count_1 VDD VSS sg13g2_inv_1
xc6 n28_abc_682_new_n82 drive1_rise_0 VDD VSS sg13g2_inv_1
xc7 n29_abc_682_new_n83 READY hold_done_0 VDD VSS sg13g2_nand2b_1
xc8 n30_abc_682_new_n84 n29_abc_682_new_n83 VDD VSS sg13g2_inv_1
xc9 n31_abc_682_auto_rtlil_cc_3488_NotGate_6 n18_abc_682_new_n76 n29_abc_682_new_n83 VDD VSS sg13g2_nand2_1
xc10 n33_abc_682_auto_rtlil_cc_3488_NotGate_6 n32_abc_682_auto_ff_cc_792_flip_bits_666 n29_abc_682_new_n83 VDD VSS sg13g2_nand2b_1
xc11 n35_abc_682_new_n87 cycle_2 short_slots_0 VDD VSS sg13g2_or2_1
xc12 n38_abc_682_new_n88 cycle_1 cycle_0 READY VDD VSS sg13g2_and3_1
xc13 n39_abc_682_new_n89 cycle_1 cycle_0 READY VDD VSS sg13g2_nand3_1
xc14 n40_abc_682_new_n90 n35_abc_682_new_n87 n38_abc_682_new_n88 VDD VSS sg13g2_and2_1
xc15 n41_abc_682_new_n91 n35_abc_682_new_n87 n38_abc_682_new_n88 VDD VSS sg13g2_nand2_1
xc16 n42_abc_682_new_n92 n32_abc_682_auto_ff_cc_792_flip_bits_666 n40_abc_682_new_n90 VDD VSS sg13g2_nor2_1
xc17 n44_abc_682_auto_rtlil_cc_3488_NotGate_6 slot_3 n40_abc_682_new_n90 n42_abc_682_new_n92 VDD VSS sg13g2_a21oi_1
xc18 n45_abc_682_auto_rtlil_cc_3488_NotGate_6 n18_abc_682_new_n76 n22_abc_682_new_n79 n40_abc_682_new_n90 VDD VSS sg13g2_a21oi_1
xc19 n47_abc_548_procmux_12_Y_2 slot_2 n29_abc_682_new_n83 VDD VSS sg13g2_and2_1
xc20 n49_abc_548_procmux_12_Y_1 slot_1 n29_abc_682_new_n83 VDD VSS sg13g2_and2_1
xc21 SEL3 slot_2 slot_fall_2 VDD VSS sg13g2_and2_1
xc22 SEL2 slot_1 slot_fall_1 VDD VSS sg13g2_and2_1
xc23 SEL1 n52_abc_682_auto_ff_cc_792_flip_bits_670 n32_abc_682_auto_ff_cc_792_flip_bits_666 VDD VSS sg13g2_nor2_1
xc24 EQ n53_abc_682_auto_ff_cc_792_flip_bits_676 n17_abc_682_auto_ff_cc_792_flip_bits_654 VDD VSS sg13g2_nor2_1
xc25 SEL4 slot_3 slot_fall_3 VDD VSS sg13g2_and2_1
xc26 n55_abc_548_procmux_12_Y_3 slot_3 n29_abc_682_new_n83 VDD VSS sg13g2_and2_1
xc27 n57_abc_682_new_n103 drive1_rise_0 drive1_fall_0 VDD VSS sg13g2_and2_1
xc28 DRIVE SEL3 SEL2 SEL4 n57_abc_682_new_n103 VDD VSS sg13g2_or4_1
xc29 n58_abc_548_drive1_fall_55 n28_abc_682_new_n82 n30_abc_682_new_n84 VDD VSS sg13g2_nor2_1
xc30 clear_n_0 RST_N BIAS_OK VDD VSS sg13g2_and2_1
xc31 n60_abc_682_auto_rtlil_cc_3497_MuxGate_6 READY hold_done_0 VDD VSS sg13g2_or2_1
xc32 n61_abc_682_new_n108 n18_abc_682_new_n76 READY VDD VSS sg13g2_nand2_1
xc33 n62_abc_682_new_n109 n18_abc_682_new_n76 READY n35_abc_682_new_n87 n38_abc_682_new_n88 VDD VSS sg13g2_a22oi_1
xc34 n63_abc_682_new_n110 ON4 n62_abc_682_new_n109 VDD VSS sg13g2_nand2_1
xc35 n64_abc_682_new_n111 slot_3 n41_abc_682_new_n91 VDD VSS sg13g2_nand2_1
xc36 n65_abc_682_auto_rtlil_cc_3497_MuxGate_6 n61_abc_682_new_n108 n64_abc_682_new_n111 n63_abc_682_new_n110 VDD VSS sg13g2_o21ai_1
xc37 n69_abc_682_new_n113 hold_count_5 hold_count_6 hold_count_4 VDD VSS sg13g2_nand3b_1
xc38 n73_abc_682_new_n114 n26_abc_682_new_n81 hold_count_0 hold_count_2 hold_count_3 VDD VSS sg13g2_nand4_1
xc39 n74_abc_682_auto_rtlil_cc_3497_MuxGate_6 n69_abc_682_new_n113 n73_abc_682_new_n114 n24_abc_682_new_n80 VDD VSS sg13g2_o21ai_1
xc40 n75_abc_682_new_n116 hold_done_0 hold_count_0 VDD VSS sg13g2_nor2b_1
xc41 n76_abc_682_new_n117 hold_count_1 hold_count_2 n75_abc_682_new_n116 VDD VSS sg13g2_nand3_1
xc42 n77_abc_682_new_n118 hold_count_1 hold_count_2 hold_count_3 n75_abc_682_new_n116 VDD VSS sg13g2_and4_1
xc43 n78_abc_682_new_n119 hold_count_4 hold_count_5 n77_abc_682_new_n118 VDD VSS sg13g2_nand3_1
xc44 n79_abc_682_new_n120 hold_count_4 n77_abc_682_new_n118 hold_count_5 VDD VSS sg13g2_a21o_1
xc45 n80_abc_682_auto_rtlil_cc_3497_MuxGate_6 n78_abc_682_new_n119 n79_abc_682_new_n120 VDD VSS sg13g2_and2_1
xc46 n81_abc_682_auto_rtlil_cc_3497_MuxGate_6 hold_count_4 n77_abc_682_new_n118 VDD VSS sg13g2_xor2_1
xc47 n82_abc_682_auto_rtlil_cc_3497_MuxGate_6 hold_count_3 n76_abc_682_new_n117 VDD VSS sg13g2_xnor2_1
xc48 n83_abc_682_new_n124 hold_count_1 n75_abc_682_new_n116 hold_count_2 VDD VSS sg13g2_a21o_1
xc49 n84_abc_682_auto_rtlil_cc_3497_MuxGate_6 n76_abc_682_new_n117 n83_abc_682_new_n124 VDD VSS sg13g2_and2_1
xc50 n85_abc_682_auto_rtlil_cc_3497_MuxGate_6 n26_abc_682_new_n81 n75_abc_682_new_n116 VDD VSS sg13g2_xnor2_1
xc51 n86_abc_682_auto_rtlil_cc_3497_MuxGate_6 hold_done_0 hold_count_0 VDD VSS sg13g2_xnor2_1
xc52 n87_abc_682_new_n128 ON3 n62_abc_682_new_n109 VDD VSS sg13g2_nand2_1
xc53 n88_abc_682_new_n129 slot_2 n41_abc_682_new_n91 VDD VSS sg13g2_nand2_1
xc54 n89_abc_682_auto_rtlil_cc_3497_MuxGate_6 n61_abc_682_new_n108 n88_abc_682_new_n129 n87_abc_682_new_n128 VDD VSS sg13g2_o21ai_1
xc55 n90_abc_682_new_n131 ON2 n62_abc_682_new_n109 VDD VSS sg13g2_nand2_1
xc56 n91_abc_682_new_n132 slot_1 n41_abc_682_new_n91 VDD VSS sg13g2_nand2_1
xc57 n92_abc_682_auto_rtlil_cc_3497_MuxGate_6 n61_abc_682_new_n108 n91_abc_682_new_n132 n90_abc_682_new_n131 VDD VSS sg13g2_o21ai_1
xc58 n93_abc_682_auto_rtlil_cc_3497_MuxGate_6 hold_count_6 n78_abc_682_new_n119 VDD VSS sg13g2_xnor2_1
xc59 n94_abc_682_new_n135 n32_abc_682_auto_ff_cc_792_flip_bits_666 n40_abc_682_new_n90 n61_abc_682_new_n108 VDD VSS sg13g2_nor3_1
xc60 n95_abc_682_auto_rtlil_cc_3497_MuxGate_6 ON1 n62_abc_682_new_n109 n94_abc_682_new_n135 VDD VSS sg13g2_a21o_1
xc61 n96_abc_682_new_n137 cycle_0 READY cycle_1 VDD VSS sg13g2_a21oi_1
xc62 n97_abc_682_new_n138 n29_abc_682_new_n83 n39_abc_682_new_n89 VDD VSS sg13g2_nand2_1
xc63 n98_abc_682_auto_rtlil_cc_3497_MuxGate_6 n96_abc_682_new_n137 n97_abc_682_new_n138 VDD VSS sg13g2_nor2_1
xc64 n99_abc_682_new_n140 cycle_0 n24_abc_682_new_n80 READY VDD VSS sg13g2_a21oi_1
xc65 n100_abc_682_auto_rtlil_cc_3497_MuxGate_ cycle_0 READY n99_abc_682_new_n140 VDD VSS sg13g2_a21oi_1
xc66 n101_abc_682_auto_rtlil_cc_3497_MuxGate_ slot_2 slot_1 n40_abc_682_new_n90 VDD VSS sg13g2_mux2_1
xc67 n102_abc_682_new_n143 slot_3 n40_abc_682_new_n90 n30_abc_682_new_n84 VDD VSS sg13g2_a21oi_1
xc68 n103_abc_682_auto_rtlil_cc_3497_MuxGate_ n28_abc_682_new_n82 n40_abc_682_new_n90 n102_abc_682_new_n143 VDD VSS sg13g2_o21ai_1
xc69 n104_abc_682_auto_rtlil_cc_3497_MuxGate_ n32_abc_682_auto_ff_cc_792_flip_bits_666 n41_abc_682_new_n91 n91_abc_682_new_n132 VDD VSS sg13g2_o21ai_1
xc70 n105_abc_682_auto_rtlil_cc_3497_MuxGate_ slot_2 slot_3 n41_abc_682_new_n91 VDD VSS sg13g2_mux2_1
xc71 n106_abc_682_auto_rtlil_cc_3497_MuxGate_ n21_abc_682_new_n78 n39_abc_682_new_n89 n97_abc_682_new_n138 n35_abc_682_new_n87 VDD VSS sg13g2_a22oi_1
xc72 n108_abc_682_auto_rtlil_cc_3497_MuxGate_ mode_sync_1 short_slots_0 n102_abc_682_new_n143 VDD VSS sg13g2_mux2_1
xc73 n109_abc_682_auto_rtlil_cc_3488_NotGate_ CLK VDD VSS sg13g2_inv_1
xc74 n110_abc_682_auto_rtlil_cc_3488_NotGate_ CLK VDD VSS sg13g2_inv_1
xc75 n111_abc_682_auto_rtlil_cc_3488_NotGate_ CLK VDD VSS sg13g2_inv_1
xc76 n112_abc_682_auto_rtlil_cc_3488_NotGate_ CLK VDD VSS sg13g2_inv_1
xc77 n113_abc_682_auto_rtlil_cc_3488_NotGate_ CLK VDD VSS sg13g2_inv_1
xc78 drive1_rise_0 CLK n103_abc_682_auto_rtlil_cc_3497_MuxGate_ released_0 VDD VSS sg13g2_dfrbpq_1
xc79 n17_abc_682_auto_ff_cc_792_flip_bits_654 CLK n45_abc_682_auto_rtlil_cc_3488_NotGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc80 n32_abc_682_auto_ff_cc_792_flip_bits_666 CLK n44_abc_682_auto_rtlil_cc_3488_NotGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc81 slot_1 CLK n104_abc_682_auto_rtlil_cc_3497_MuxGate_ released_0 VDD VSS sg13g2_dfrbpq_1
xc82 slot_2 CLK n101_abc_682_auto_rtlil_cc_3497_MuxGate_ released_0 VDD VSS sg13g2_dfrbpq_1
xc83 slot_3 CLK n105_abc_682_auto_rtlil_cc_3497_MuxGate_ released_0 VDD VSS sg13g2_dfrbpq_1
xc84 cycle_0 CLK n100_abc_682_auto_rtlil_cc_3497_MuxGate_ released_0 VDD VSS sg13g2_dfrbpq_1
xc85 cycle_1 CLK n98_abc_682_auto_rtlil_cc_3497_MuxGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc86 cycle_2 CLK n106_abc_682_auto_rtlil_cc_3497_MuxGate_ released_0 VDD VSS sg13g2_dfrbpq_1
xc87 short_slots_0 CLK n108_abc_682_auto_rtlil_cc_3497_MuxGate_ released_0 VDD VSS sg13g2_dfrbpq_1
xc88 READY CLK n60_abc_682_auto_rtlil_cc_3497_MuxGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc89 ON1 CLK n95_abc_682_auto_rtlil_cc_3497_MuxGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc90 ON2 CLK n92_abc_682_auto_rtlil_cc_3497_MuxGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc91 ON3 CLK n89_abc_682_auto_rtlil_cc_3497_MuxGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc92 ON4 CLK n65_abc_682_auto_rtlil_cc_3497_MuxGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc93 hold_done_0 CLK n74_abc_682_auto_rtlil_cc_3497_MuxGate_6 BIAS_OK VDD VSS sg13g2_dfrbpq_1
xc94 hold_count_0 CLK n86_abc_682_auto_rtlil_cc_3497_MuxGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc95 hold_count_1 CLK n85_abc_682_auto_rtlil_cc_3497_MuxGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc96 hold_count_2 CLK n84_abc_682_auto_rtlil_cc_3497_MuxGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc97 hold_count_3 CLK n82_abc_682_auto_rtlil_cc_3497_MuxGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc98 hold_count_4 CLK n81_abc_682_auto_rtlil_cc_3497_MuxGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc99 hold_count_5 CLK n80_abc_682_auto_rtlil_cc_3497_MuxGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc100 hold_count_6 CLK n93_abc_682_auto_rtlil_cc_3497_MuxGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc101 release_sync_0 CLK n115_auto_hilomap_cc_39_hilomap_worker_7 clear_n_0 VDD VSS sg13g2_dfrbpq_1
xc102 released_0 CLK release_sync_0 clear_n_0 VDD VSS sg13g2_dfrbpq_1
xc103 mode_sync_0 CLK SLOT_1US BIAS_OK VDD VSS sg13g2_dfrbpq_1
xc104 mode_sync_1 CLK mode_sync_0 BIAS_OK VDD VSS sg13g2_dfrbpq_1
xc105 n52_abc_682_auto_ff_cc_792_flip_bits_670 n112_abc_682_auto_rtlil_cc_3488_NotGate_ n33_abc_682_auto_rtlil_cc_3488_NotGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc106 slot_fall_1 n110_abc_682_auto_rtlil_cc_3488_NotGate_ n49_abc_548_procmux_12_Y_1 released_0 VDD VSS sg13g2_dfrbpq_1
xc107 slot_fall_2 n111_abc_682_auto_rtlil_cc_3488_NotGate_ n47_abc_548_procmux_12_Y_2 released_0 VDD VSS sg13g2_dfrbpq_1
xc108 slot_fall_3 n109_abc_682_auto_rtlil_cc_3488_NotGate_ n55_abc_548_procmux_12_Y_3 released_0 VDD VSS sg13g2_dfrbpq_1
xc109 n53_abc_682_auto_ff_cc_792_flip_bits_676 n113_abc_682_auto_rtlil_cc_3488_NotGate_ n31_abc_682_auto_rtlil_cc_3488_NotGate_6 released_0 VDD VSS sg13g2_dfrbpq_1
xc110 drive1_fall_0 n19_abc_682_auto_rtlil_cc_3488_NotGate_6 n58_abc_548_drive1_fall_55 released_0 VDD VSS sg13g2_dfrbpq_1
xc111 n115_auto_hilomap_cc_39_hilomap_worker_7 VDD VSS sg13g2_tiehi
* estimated wire loads
xcw0 BIAS_OK VSS cparasitic c=6f
xcw1 CLK VSS cparasitic c=35f
xcw2 DRIVE VSS cparasitic c=2f
xcw3 EQ VSS cparasitic c=2f
xcw4 ON1 VSS cparasitic c=3f
xcw5 ON2 VSS cparasitic c=3f
xcw6 ON3 VSS cparasitic c=3f
xcw7 ON4 VSS cparasitic c=3f
xcw8 READY VSS cparasitic c=12f
xcw9 RST_N VSS cparasitic c=3f
xcw10 SEL1 VSS cparasitic c=2f
xcw11 SEL2 VSS cparasitic c=3f
xcw12 SEL3 VSS cparasitic c=3f
xcw13 SEL4 VSS cparasitic c=3f
xcw14 SLOT_1US VSS cparasitic c=3f
xcw15 clear_n_0 VSS cparasitic c=4f
xcw16 cycle_0 VSS cparasitic c=7f
xcw17 cycle_1 VSS cparasitic c=5f
xcw18 cycle_2 VSS cparasitic c=4f
xcw19 drive1_fall_0 VSS cparasitic c=3f
xcw20 drive1_rise_0 VSS cparasitic c=4f
xcw21 hold_count_0 VSS cparasitic c=5f
xcw22 hold_count_1 VSS cparasitic c=6f
xcw23 hold_count_2 VSS cparasitic c=6f
xcw24 hold_count_3 VSS cparasitic c=5f
xcw25 hold_count_4 VSS cparasitic c=6f
xcw26 hold_count_5 VSS cparasitic c=5f
xcw27 hold_count_6 VSS cparasitic c=4f
xcw28 hold_done_0 VSS cparasitic c=7f
xcw29 mode_sync_0 VSS cparasitic c=3f
xcw30 mode_sync_1 VSS cparasitic c=3f
xcw31 n100_abc_682_auto_rtlil_cc_3497_MuxGate_ VSS cparasitic c=3f
xcw32 n101_abc_682_auto_rtlil_cc_3497_MuxGate_ VSS cparasitic c=3f
xcw33 n102_abc_682_new_n143 VSS cparasitic c=4f
xcw34 n103_abc_682_auto_rtlil_cc_3497_MuxGate_ VSS cparasitic c=3f
xcw35 n104_abc_682_auto_rtlil_cc_3497_MuxGate_ VSS cparasitic c=3f
xcw36 n105_abc_682_auto_rtlil_cc_3497_MuxGate_ VSS cparasitic c=3f
xcw37 n106_abc_682_auto_rtlil_cc_3497_MuxGate_ VSS cparasitic c=3f
xcw38 n108_abc_682_auto_rtlil_cc_3497_MuxGate_ VSS cparasitic c=3f
xcw39 n109_abc_682_auto_rtlil_cc_3488_NotGate_ VSS cparasitic c=3f
xcw40 n110_abc_682_auto_rtlil_cc_3488_NotGate_ VSS cparasitic c=3f
xcw41 n111_abc_682_auto_rtlil_cc_3488_NotGate_ VSS cparasitic c=3f
xcw42 n112_abc_682_auto_rtlil_cc_3488_NotGate_ VSS cparasitic c=3f
xcw43 n113_abc_682_auto_rtlil_cc_3488_NotGate_ VSS cparasitic c=3f
xcw44 n115_auto_hilomap_cc_39_hilomap_worker_7 VSS cparasitic c=3f
xcw45 n17_abc_682_auto_ff_cc_792_flip_bits_654 VSS cparasitic c=4f
xcw46 n18_abc_682_new_n76 VSS cparasitic c=6f
xcw47 n19_abc_682_auto_rtlil_cc_3488_NotGate_6 VSS cparasitic c=3f
xcw48 n21_abc_682_new_n78 VSS cparasitic c=3f
xcw49 n22_abc_682_new_n79 VSS cparasitic c=3f
xcw50 n24_abc_682_new_n80 VSS cparasitic c=4f
xcw51 n26_abc_682_new_n81 VSS cparasitic c=4f
xcw52 n28_abc_682_new_n82 VSS cparasitic c=4f
xcw53 n29_abc_682_new_n83 VSS cparasitic c=9f
xcw54 n30_abc_682_new_n84 VSS cparasitic c=4f
xcw55 n31_abc_682_auto_rtlil_cc_3488_NotGate_6 VSS cparasitic c=3f
xcw56 n32_abc_682_auto_ff_cc_792_flip_bits_666 VSS cparasitic c=7f
xcw57 n33_abc_682_auto_rtlil_cc_3488_NotGate_6 VSS cparasitic c=3f
xcw58 n35_abc_682_new_n87 VSS cparasitic c=6f
xcw59 n38_abc_682_new_n88 VSS cparasitic c=5f
xcw60 n39_abc_682_new_n89 VSS cparasitic c=4f
xcw61 n40_abc_682_new_n90 VSS cparasitic c=9f
xcw62 n41_abc_682_new_n91 VSS cparasitic c=7f
xcw63 n42_abc_682_new_n92 VSS cparasitic c=3f
xcw64 n44_abc_682_auto_rtlil_cc_3488_NotGate_6 VSS cparasitic c=3f
xcw65 n45_abc_682_auto_rtlil_cc_3488_NotGate_6 VSS cparasitic c=3f
xcw66 n47_abc_548_procmux_12_Y_2 VSS cparasitic c=3f
xcw67 n49_abc_548_procmux_12_Y_1 VSS cparasitic c=3f
xcw68 n52_abc_682_auto_ff_cc_792_flip_bits_670 VSS cparasitic c=3f
xcw69 n53_abc_682_auto_ff_cc_792_flip_bits_676 VSS cparasitic c=3f
xcw70 n55_abc_548_procmux_12_Y_3 VSS cparasitic c=3f
xcw71 n57_abc_682_new_n103 VSS cparasitic c=3f
xcw72 n58_abc_548_drive1_fall_55 VSS cparasitic c=3f
xcw73 n60_abc_682_auto_rtlil_cc_3497_MuxGate_6 VSS cparasitic c=3f
xcw74 n61_abc_682_new_n108 VSS cparasitic c=6f
xcw75 n62_abc_682_new_n109 VSS cparasitic c=6f
xcw76 n63_abc_682_new_n110 VSS cparasitic c=3f
xcw77 n64_abc_682_new_n111 VSS cparasitic c=3f
xcw78 n65_abc_682_auto_rtlil_cc_3497_MuxGate_6 VSS cparasitic c=3f
xcw79 n69_abc_682_new_n113 VSS cparasitic c=3f
xcw80 n73_abc_682_new_n114 VSS cparasitic c=3f
xcw81 n74_abc_682_auto_rtlil_cc_3497_MuxGate_6 VSS cparasitic c=3f
xcw82 n75_abc_682_new_n116 VSS cparasitic c=6f
xcw83 n76_abc_682_new_n117 VSS cparasitic c=4f
xcw84 n77_abc_682_new_n118 VSS cparasitic c=5f
xcw85 n78_abc_682_new_n119 VSS cparasitic c=4f
xcw86 n79_abc_682_new_n120 VSS cparasitic c=3f
xcw87 n80_abc_682_auto_rtlil_cc_3497_MuxGate_6 VSS cparasitic c=3f
xcw88 n81_abc_682_auto_rtlil_cc_3497_MuxGate_6 VSS cparasitic c=3f
xcw89 n82_abc_682_auto_rtlil_cc_3497_MuxGate_6 VSS cparasitic c=3f
xcw90 n83_abc_682_new_n124 VSS cparasitic c=3f
xcw91 n84_abc_682_auto_rtlil_cc_3497_MuxGate_6 VSS cparasitic c=3f
xcw92 n85_abc_682_auto_rtlil_cc_3497_MuxGate_6 VSS cparasitic c=3f
xcw93 n86_abc_682_auto_rtlil_cc_3497_MuxGate_6 VSS cparasitic c=3f
xcw94 n87_abc_682_new_n128 VSS cparasitic c=3f
xcw95 n88_abc_682_new_n129 VSS cparasitic c=3f
xcw96 n89_abc_682_auto_rtlil_cc_3497_MuxGate_6 VSS cparasitic c=3f
xcw97 n90_abc_682_new_n131 VSS cparasitic c=3f
xcw98 n91_abc_682_new_n132 VSS cparasitic c=4f
xcw99 n92_abc_682_auto_rtlil_cc_3497_MuxGate_6 VSS cparasitic c=3f
xcw100 n93_abc_682_auto_rtlil_cc_3497_MuxGate_6 VSS cparasitic c=3f
xcw101 n94_abc_682_new_n135 VSS cparasitic c=3f
xcw102 n95_abc_682_auto_rtlil_cc_3497_MuxGate_6 VSS cparasitic c=3f
xcw103 n96_abc_682_new_n137 VSS cparasitic c=3f
xcw104 n97_abc_682_new_n138 VSS cparasitic c=4f
xcw105 n98_abc_682_auto_rtlil_cc_3497_MuxGate_6 VSS cparasitic c=3f
xcw106 n99_abc_682_new_n140 VSS cparasitic c=3f
xcw107 release_sync_0 VSS cparasitic c=3f
xcw108 released_0 VSS cparasitic c=30f
xcw109 short_slots_0 VSS cparasitic c=4f
xcw110 slot_1 VSS cparasitic c=6f
xcw111 slot_2 VSS cparasitic c=7f
xcw112 slot_3 VSS cparasitic c=8f
xcw113 slot_fall_1 VSS cparasitic c=3f
xcw114 slot_fall_2 VSS cparasitic c=3f
xcw115 slot_fall_3 VSS cparasitic c=3f
.ends slot_sequencer
