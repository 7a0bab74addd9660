modrail frame, CLK stopped low for 40 us in mid-frame
.include benches/cosim/sequencer_cosim.spice
.include benches/cosim/rtl_product.spice
.include spice/modrail.spice
.param slot_mode=0 iload=1m
.param iload1={iload} iload2={iload} iload3={iload} iload4={iload}
.include benches/include/frame_circuit.spice
.option method=gear reltol=1e-4

* hold CLK low from 44.563 to 84.563 us, mid-way through a low phase
* Both edges of the hold fall inside a low phase, so the clock restarts without a runt pulse.
vstop stop 0 pwl(0 0 44.563u 0 44.565u 1 84.563u 1 84.565u 0)
vlevel level 0 0
sstop clk level stop 0 clock_switch
.model clock_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(out3) v(out4) v(on1) v(on2) v(on3) v(on4) v(ready) v(clk) v(drive)
+ v(xanalog.xcore.on1_h) v(xanalog.xcore.on2_h) v(xanalog.xcore.on3_h) v(xanalog.xcore.on4_h)
+ v(xanalog.xcore.xpass.pg) v(xanalog.xcore.eao) i(vsense1) i(vsense2) i(vsense3) i(vsense4)
+ v(xanalog.xcore.on1_hb) v(xanalog.xcore.on2_hb) v(xanalog.xcore.on3_hb) v(xanalog.xcore.on4_hb)
tran 20n 126u uic
wrdata frame.txt v(out1) v(out2) v(out3) v(out4) v(on1) v(on2) v(on3) v(on4) v(ready) v(xanalog.xcore.eao)
+ i(vsense1) i(vsense2) i(vsense3) i(vsense4) v(clk) v(drive) v(xanalog.xcore.xpass.pg)
+ v(xanalog.xcore.on1_h) v(xanalog.xcore.on2_h) v(xanalog.xcore.on3_h) v(xanalog.xcore.on4_h)
+ v(xanalog.xcore.on1_hb) v(xanalog.xcore.on2_hb) v(xanalog.xcore.on3_hb) v(xanalog.xcore.on4_hb)

* Count the switches closed during the stop, and read READY
let closed = (v(xanalog.xcore.on1_h) gt 1.65) + (v(xanalog.xcore.on2_h) gt 1.65) + (v(xanalog.xcore.on3_h) gt 1.65) + (v(xanalog.xcore.on4_h) gt 1.65)
meas tran closed_max max closed from=44.6u to=84.5u
meas tran closed_min min closed from=44.6u to=84.5u
meas tran ready_low min v(ready) from=44.6u to=84.5u
meas tran ready_high max v(ready) from=44.6u to=84.5u
meas tran on1_stop max v(xanalog.xcore.on1_h) from=44.6u to=84.5u
meas tran on2_stop max v(xanalog.xcore.on2_h) from=44.6u to=84.5u
meas tran on3_stop max v(xanalog.xcore.on3_h) from=44.6u to=84.5u
meas tran on4_stop max v(xanalog.xcore.on4_h) from=44.6u to=84.5u

* Read each output's sag at the restart and its lowest value afterwards
meas tran out1_restart find v(out1) at=84.565u
meas tran out2_restart find v(out2) at=84.565u
meas tran out3_restart find v(out3) at=84.565u
meas tran out4_restart find v(out4) at=84.565u
meas tran out1_low min v(out1) from=44u to=126u
meas tran out2_low min v(out2) from=44u to=126u
meas tran out3_low min v(out3) from=44u to=126u
meas tran out4_low min v(out4) from=44u to=126u
meas tran out1_high max v(out1) from=44u to=126u
meas tran out2_high max v(out2) from=44u to=126u
meas tran out3_high max v(out3) from=44u to=126u
meas tran out4_high max v(out4) from=44u to=126u
let out1_sag_pct = 100*(out1_low - 1.0)/1.0
let out2_sag_pct = 100*(out2_low - 1.2)/1.2
let out3_sag_pct = 100*(out3_low - 1.5)/1.5
let out4_sag_pct = 100*(out4_low - 2.5)/2.5
let out1_high_pct = 100*(out1_high - 1.0)/1.0
let out2_high_pct = 100*(out2_high - 1.2)/1.2
let out3_high_pct = 100*(out3_high - 1.5)/1.5
let out4_high_pct = 100*(out4_high - 2.5)/2.5
echo "out1_sag_pct = $&out1_sag_pct"
echo "out2_sag_pct = $&out2_sag_pct"
echo "out3_sag_pct = $&out3_sag_pct"
echo "out4_sag_pct = $&out4_sag_pct"
echo "out1_high_pct = $&out1_high_pct"
echo "out2_high_pct = $&out2_high_pct"
echo "out3_high_pct = $&out3_high_pct"
echo "out4_high_pct = $&out4_high_pct"
.endc
.end
