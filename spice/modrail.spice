* modrail top
* Every block has its own supply port here, so a testbench can read its current.
.subckt modrail_core VDD_BIAS VDD_REFBUF VDD_ERRAMP VDD_PASS VDD_SHIFT VDDD_BIAS VDDD_SHIFT VSS VREF OUT1 OUT2 OUT3 OUT4 FB1 FB2 FB3 FB4 PRE1 PRE2 PRE3 PRE4 PREGND1 PREGND2 PREGND3 PREGND4 SEL1 SEL2 SEL3 SEL4 ON1 ON2 ON3 ON4 EQ DRIVE BIAS_OK FORCE

* bias and references
xbias VDD_BIAS VDDD_BIAS VSS ib_ref ib_eap ib_ean ib_buf BIAS_OK bias
xrefbuf VDD_REFBUF VSS VREF t120 t125 ib_ref refbuf
xtaps t125 t120 t075 t060 t050 VSS taps

* error amplifier and pass stage
xerramp VDD_ERRAMP VSS t050 t060 t075 t125 FB1 FB2 FB3 FB4 PRE1 PRE2 PRE3 PRE4 PREGND1 PREGND2 PREGND3 PREGND4
+ sel1_h sel2_h sel3_h sel4_h
+ on1_h on1_hb on2_h on2_hb on3_h on3_hb on4_h on4_hb equ_h equ_hb eao ib_eap ib_ean erramp
xpass VDD_PASS VSS eao OUT1 OUT2 OUT3 OUT4
+ sel1_h sel1_hb sel2_h sel2_hb sel3_h sel3_hb sel4_h sel4_hb
+ on1_h on1_hb on2_h on2_hb on3_h on3_hb on4_h on4_hb drive_h drive_hb ib_buf pass_stage

* level shifters, with their shared VDDD detector and FORCE complement
xshiftctl VDDD_SHIFT VDD_SHIFT VSS FORCE forceb absent shift_control
xls_sel1 VDDD_SHIFT VDD_SHIFT VSS SEL1 sel1_h sel1_hb FORCE forceb absent levelshift
xls_sel2 VDDD_SHIFT VDD_SHIFT VSS SEL2 sel2_h sel2_hb FORCE forceb absent levelshift
xls_sel3 VDDD_SHIFT VDD_SHIFT VSS SEL3 sel3_h sel3_hb FORCE forceb absent levelshift
xls_sel4 VDDD_SHIFT VDD_SHIFT VSS SEL4 sel4_h sel4_hb FORCE forceb absent levelshift
xls_on1 VDDD_SHIFT VDD_SHIFT VSS ON1 on1_h on1_hb FORCE forceb absent levelshift
xls_on2 VDDD_SHIFT VDD_SHIFT VSS ON2 on2_h on2_hb FORCE forceb absent levelshift
xls_on3 VDDD_SHIFT VDD_SHIFT VSS ON3 on3_h on3_hb FORCE forceb absent levelshift
xls_on4 VDDD_SHIFT VDD_SHIFT VSS ON4 on4_h on4_hb FORCE forceb absent levelshift
xls_equ VDDD_SHIFT VDD_SHIFT VSS EQ equ_h equ_hb FORCE forceb absent levelshift
xls_drive VDDD_SHIFT VDD_SHIFT VSS DRIVE drive_h drive_hb FORCE forceb absent levelshift

* estimated wire loads, 100 to 300 um runs at about 0.1 fF/um
xcw_t125 t125 VSS cparasitic c=40f
xcw_t120 t120 VSS cparasitic c=20f
xcw_t075 t075 VSS cparasitic c=30f
xcw_t060 t060 VSS cparasitic c=30f
xcw_t050 t050 VSS cparasitic c=30f
xcw_fb1 FB1 VSS cparasitic c=30f
xcw_fb2 FB2 VSS cparasitic c=30f
xcw_fb3 FB3 VSS cparasitic c=30f
xcw_fb4 FB4 VSS cparasitic c=30f
xcw_pre1 PRE1 VSS cparasitic c=30f
xcw_pre2 PRE2 VSS cparasitic c=30f
xcw_pre3 PRE3 VSS cparasitic c=30f
xcw_pre4 PRE4 VSS cparasitic c=30f
xcw_pregnd1 PREGND1 VSS cparasitic c=20f
xcw_pregnd2 PREGND2 VSS cparasitic c=20f
xcw_pregnd3 PREGND3 VSS cparasitic c=20f
xcw_pregnd4 PREGND4 VSS cparasitic c=20f
xcw_ibref ib_ref VSS cparasitic c=20f
xcw_ibeap ib_eap VSS cparasitic c=20f
xcw_ibean ib_ean VSS cparasitic c=20f
xcw_ibbuf ib_buf VSS cparasitic c=20f
xcw_sel1 SEL1 VSS cparasitic c=20f
xcw_sel2 SEL2 VSS cparasitic c=20f
xcw_sel3 SEL3 VSS cparasitic c=20f
xcw_sel4 SEL4 VSS cparasitic c=20f
xcw_on1 ON1 VSS cparasitic c=20f
xcw_on2 ON2 VSS cparasitic c=20f
xcw_on3 ON3 VSS cparasitic c=20f
xcw_on4 ON4 VSS cparasitic c=20f
xcw_equ EQ VSS cparasitic c=20f
xcw_drive DRIVE VSS cparasitic c=20f
xcw_biasok BIAS_OK VSS cparasitic c=20f
xcw_force FORCE VSS cparasitic c=200f
xcw_forceb forceb VSS cparasitic c=100f
xcw_absent absent VSS cparasitic c=100f
.ends modrail_core

.subckt modrail_analog VDD VDDD VSS VREF OUT1 OUT2 OUT3 OUT4 SEL1 SEL2 SEL3 SEL4 ON1 ON2 ON3 ON4 EQ DRIVE BIAS_OK FORCE
xcore VDD VDD VDD VDD VDD VDDD VDDD VSS VREF OUT1 OUT2 OUT3 OUT4 fb1 fb2 fb3 fb4 pre1 pre2 pre3 pre4 pregnd1 pregnd2 pregnd3 pregnd4 SEL1 SEL2 SEL3 SEL4 ON1 ON2 ON3 ON4 EQ DRIVE BIAS_OK FORCE modrail_core

* feedback dividers
xdiv1 OUT1 fb1 pre1 pregnd1 VSS divider
xdiv2 OUT2 fb2 pre2 pregnd2 VSS divider
xdiv3 OUT3 fb3 pre3 pregnd3 VSS divider
xdiv4 OUT4 fb4 pre4 pregnd4 VSS divider
.ends modrail_analog

.subckt modrail VDD VDDD VSS VREF CLK RST_N SLOT_1US READY OUT1 OUT2 OUT3 OUT4
xanalog VDD VDDD VSS VREF OUT1 OUT2 OUT3 OUT4 sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive bias_ok force modrail_analog
xdetect VDD VDDD VSS CLK force stop clock_detector
xsequencer VDDD VSS CLK RST_N SLOT_1US bias_ok stop sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive READY slot_sequencer
.ends modrail
