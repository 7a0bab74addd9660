modrail frame, channel 1 charged from zero
.include benches/cosim/sequencer_cosim.spice
.include benches/cosim/rtl_product.spice
.include spice/modrail.spice
.param slot_mode=0 iload=1m
.param iload1=10u iload2={iload} iload3={iload} iload4={iload}
.include benches/include/frame_circuit.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(out3) v(out4) v(on1) v(on2) v(on3) v(on4) v(sel1) v(equ) v(drive) v(ready)
+ v(xanalog.xcore.on1_h) v(xanalog.xcore.equ_h) v(xanalog.xcore.eao) v(xanalog.xcore.xpass.pg)
+ i(vsense1) i(vsense2) i(vsense3) i(vsense4)
+ v(xanalog.xcore.on1_hb) v(xanalog.xcore.on2_h) v(xanalog.xcore.on2_hb) v(xanalog.xcore.on3_h) v(xanalog.xcore.on3_hb) v(xanalog.xcore.on4_h) v(xanalog.xcore.on4_hb)

* Leave OUT1 at zero: its precharge target stays at 0 V
alter @vtarget1[pwl] = [ 0 0 1u 0 ]
tran 20n 420u uic
wrdata frame.txt v(out1) v(out2) v(out3) v(out4) v(on1) v(on2) v(on3) v(on4) v(ready) v(xanalog.xcore.eao)
+ i(vsense1) i(vsense2) i(vsense3) i(vsense4)
+ v(xanalog.xcore.on1_h) v(xanalog.xcore.on1_hb) v(xanalog.xcore.on2_h) v(xanalog.xcore.on2_hb) v(xanalog.xcore.on3_h) v(xanalog.xcore.on3_hb) v(xanalog.xcore.on4_h) v(xanalog.xcore.on4_hb)

* Time the first slot after the hold
meas tran ready_rise when v(ready)=0.6 rise=1
let hold_from = ready_rise - 0.5u
meas tran hold_end when v(sel1)=0.6 fall=1 td=$&hold_from
meas tran eq_rise when v(equ)=0.6 rise=1 td=$&hold_end
meas tran eq_fall when v(equ)=0.6 fall=1 td=$&eq_rise
meas tran sel1_rise when v(sel1)=0.6 rise=1 td=$&hold_end
meas tran drive_rise when v(drive)=0.6 rise=1 td=$&hold_end
meas tran on1_rise when v(on1)=0.6 rise=1 td=$&hold_end
meas tran on1_gate_rise when v(xanalog.xcore.on1_h)=1.65 rise=1 td=$&hold_end
meas tran equ_gate_fall when v(xanalog.xcore.equ_h)=1.65 fall=1 td=$&eq_rise
let ready_us = 1e6*ready_rise
let break_ns = 1e9*(sel1_rise - hold_end)
let equalise_ns = 1e9*(on1_rise - eq_rise)
let drive_lead_ns = 1e9*(on1_rise - drive_rise)
let eq_to_on_ns = 1e9*(on1_rise - eq_fall)
let gate_eq_to_on_ns = 1e9*(on1_gate_rise - equ_gate_fall)
echo "ready_us = $&ready_us"
echo "break_ns = $&break_ns"
echo "equalise_ns = $&equalise_ns"
echo "drive_lead_ns = $&drive_lead_ns"
echo "eq_to_on_ns = $&eq_to_on_ns"
echo "gate_eq_to_on_ns = $&gate_eq_to_on_ns"

* Follow OUT1 up to its target, and the others around theirs
meas tran out1_at_100us find v(out1) at=100u
meas tran out1_at_200us find v(out1) at=200u
meas tran out1_at_300us find v(out1) at=300u
meas tran out1_end find v(out1) at=419.9u
meas tran out1_peak max v(out1) from=30u to=420u
meas tran out1_reach_975 when v(out1)=0.975 rise=1
meas tran out1_reach_990 when v(out1)=0.99 rise=1
let out1_overshoot_pct = 100*(out1_peak - 1.0)/1.0
echo "out1_overshoot_pct = $&out1_overshoot_pct"
meas tran out2_low min v(out2) from=30u to=420u
meas tran out2_high max v(out2) from=30u to=420u
meas tran out3_low min v(out3) from=30u to=420u
meas tran out3_high max v(out3) from=30u to=420u
meas tran out4_low min v(out4) from=30u to=420u
meas tran out4_high max v(out4) from=30u to=420u
let out2_low_pct = 100*(out2_low - 1.2)/1.2
let out2_high_pct = 100*(out2_high - 1.2)/1.2
let out3_low_pct = 100*(out3_low - 1.5)/1.5
let out3_high_pct = 100*(out3_high - 1.5)/1.5
let out4_low_pct = 100*(out4_low - 2.5)/2.5
let out4_high_pct = 100*(out4_high - 2.5)/2.5
echo "out2_low_pct = $&out2_low_pct"
echo "out2_high_pct = $&out2_high_pct"
echo "out3_low_pct = $&out3_low_pct"
echo "out3_high_pct = $&out3_high_pct"
echo "out4_low_pct = $&out4_low_pct"
echo "out4_high_pct = $&out4_high_pct"
.endc
.end
