modrail frame, 2 us slots, channel 1 at 1 mA and the others unloaded
.include benches/cosim/sequencer_cosim.spice
.include benches/cosim/rtl_frame.spice
.include spice/modrail.spice
.param slot_mode=0 iload=1m
.param iload1={iload} iload2=0 iload3=0 iload4=0
.include benches/include/frame_circuit.spice
.option method=gear reltol=1e-3 rshunt=1e12 klu
.control
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(out3) v(out4) v(on1) v(on2) v(on3) v(on4) v(ready) v(xanalog.xcore.eao) i(vsense1) i(vsense2) i(vsense3) i(vsense4)
+ v(xanalog.xcore.on1_h) v(xanalog.xcore.on1_hb) v(xanalog.xcore.on2_h) v(xanalog.xcore.on2_hb) v(xanalog.xcore.on3_h) v(xanalog.xcore.on3_hb) v(xanalog.xcore.on4_h) v(xanalog.xcore.on4_hb)
tran 20n 60.5u uic
wrdata frame.txt v(out1) v(out2) v(out3) v(out4) v(on1) v(on2) v(on3) v(on4) v(ready) v(xanalog.xcore.eao) i(vsense1) i(vsense2) i(vsense3) i(vsense4)
+ v(xanalog.xcore.on1_h) v(xanalog.xcore.on1_hb) v(xanalog.xcore.on2_h) v(xanalog.xcore.on2_hb) v(xanalog.xcore.on3_h) v(xanalog.xcore.on3_hb) v(xanalog.xcore.on4_h) v(xanalog.xcore.on4_hb)

* report the CPU time of the analyses
rusage time
.endc
.end
