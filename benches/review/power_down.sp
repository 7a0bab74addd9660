modrail power-down, VDD falling from 3.3 V to 0 in 10 us with VDDD held
.include benches/cosim/sequencer_cosim.spice
.include benches/cosim/rtl_product.spice
.include spice/modrail.spice
.param slot_mode=0 iload=10u
.param iload1={iload} iload2={iload} iload3={iload} iload4={iload}
.include benches/include/frame_circuit.spice
.option method=gear reltol=1e-4
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(out3) v(out4) v(on1) v(on2) v(on3) v(on4) v(ready) v(bias_ok) v(vdd)
+ v(xanalog.xcore.on1_h) v(xanalog.xcore.on2_h) v(xanalog.xcore.on3_h) v(xanalog.xcore.on4_h)
+ v(xanalog.xcore.on1_hb) v(xanalog.xcore.on2_hb) v(xanalog.xcore.on3_hb) v(xanalog.xcore.on4_hb)
+ v(xanalog.xcore.xpass.vp) v(xanalog.xcore.xpass.pg) v(xanalog.xcore.eao)
+ i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsupply)

* Drop VDD from 36 to 46 us, a frame and a half after READY
alter @vsupply[pwl] = [ 0 0 1u $&supply 36u $&supply 46u 0 ]
tran 20n 70u uic
wrdata powerdown.txt v(out1) v(out2) v(out3) v(out4) v(on1) v(on2) v(on3) v(on4) v(ready) v(bias_ok) v(vdd)
+ v(xanalog.xcore.on1_h) v(xanalog.xcore.on2_h) v(xanalog.xcore.on3_h) v(xanalog.xcore.on4_h)
+ v(xanalog.xcore.on1_hb) v(xanalog.xcore.on2_hb) v(xanalog.xcore.on3_hb) v(xanalog.xcore.on4_hb)
+ v(xanalog.xcore.xpass.vp) v(xanalog.xcore.xpass.pg) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsupply)

* Read each output's highest value from the start of the fall to the end of the run
meas tran out1_start find v(out1) at=36u
meas tran out2_start find v(out2) at=36u
meas tran out3_start find v(out3) at=36u
meas tran out4_start find v(out4) at=36u
meas tran out1_peak_v max v(out1) from=36u to=70u
meas tran out2_peak_v max v(out2) from=36u to=70u
meas tran out3_peak_v max v(out3) from=36u to=70u
meas tran out4_peak_v max v(out4) from=36u to=70u
let out1_rise_pct = 100*(out1_peak_v - 1.0)/1.0
let out2_rise_pct = 100*(out2_peak_v - 1.2)/1.2
let out3_rise_pct = 100*(out3_peak_v - 1.5)/1.5
let out4_rise_pct = 100*(out4_peak_v - 2.5)/2.5
echo "out1_rise_pct = $&out1_rise_pct"
echo "out2_rise_pct = $&out2_rise_pct"
echo "out3_rise_pct = $&out3_rise_pct"
echo "out4_rise_pct = $&out4_rise_pct"
meas tran out1_end_v find v(out1) at=69.9u
meas tran out2_end_v find v(out2) at=69.9u
meas tran out3_end_v find v(out3) at=69.9u
meas tran out4_end_v find v(out4) at=69.9u

* Read the charge that OUT4 gives up from the start of the fall
meas tran out4_charge_nc integ i(vsense4) from=36u to=70u
let out4_lost_nc = -1e9*out4_charge_nc
echo "out4_lost_nc = $&out4_lost_nc"

* Time READY and BIAS_OK against the fall
meas tran ready_fall when v(ready)=0.6 fall=1 td=30u
meas tran vdd_at_ready_fall find v(vdd) when v(ready)=0.6 fall=1 td=30u
meas tran bias_ok_fall when v(bias_ok)=0.6 fall=1 td=30u
let ready_fall_us = 1e6*ready_fall
let bias_ok_fall_us = 1e6*bias_ok_fall
echo "ready_fall_us = $&ready_fall_us"
echo "bias_ok_fall_us = $&bias_ok_fall_us"
.endc
.end
