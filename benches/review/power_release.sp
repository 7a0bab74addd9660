modrail supply release, VDD opened with the outputs charged and VDDD held
.include benches/cosim/sequencer_cosim.spice
.include benches/cosim/rtl_product.spice
.include spice/modrail.spice
.param slot_mode=0 iload=10u
.param iload1={iload} iload2={iload} iload3={iload} iload4={iload}
.include benches/include/frame_circuit.spice
.option method=gear reltol=1e-4
.csparam supply={vdd}

* rest of the chip on VDD, left to decay once the supply opens
rchip vdd 0 1k
cchip vdd 0 10n

.control
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(out3) v(out4) v(ready) v(bias_ok) v(vdd)
+ v(xanalog.xcore.xpass.vp) v(xanalog.xcore.on4_hb)
+ i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsupply)

* Open the supply a frame and a half after READY
stop when time > 36u
tran 20n 150u uic
alter rsupply = 1e9
delete all
resume
wrdata powerrelease.txt v(out1) v(out2) v(out3) v(out4) v(ready) v(bias_ok) v(vdd)
+ v(xanalog.xcore.xpass.vp) v(xanalog.xcore.on4_hb)
+ i(vsense1) i(vsense2) i(vsense3) i(vsense4)

* Read each output's highest value from the opening to the end of the run
meas tran out1_peak_v max v(out1) from=36u to=150u
meas tran out2_peak_v max v(out2) from=36u to=150u
meas tran out3_peak_v max v(out3) from=36u to=150u
meas tran out4_peak_v max v(out4) from=36u to=150u
let out1_rise_pct = 100*(out1_peak_v - 1.0)/1.0
let out2_rise_pct = 100*(out2_peak_v - 1.2)/1.2
let out3_rise_pct = 100*(out3_peak_v - 1.5)/1.5
let out4_rise_pct = 100*(out4_peak_v - 2.5)/2.5
echo "out1_rise_pct = $&out1_rise_pct"
echo "out2_rise_pct = $&out2_rise_pct"
echo "out3_rise_pct = $&out3_rise_pct"
echo "out4_rise_pct = $&out4_rise_pct"
meas tran out1_end_v find v(out1) at=149.9u
meas tran out2_end_v find v(out2) at=149.9u
meas tran out3_end_v find v(out3) at=149.9u
meas tran out4_end_v find v(out4) at=149.9u
meas tran vdd_end_v find v(vdd) at=149.9u

* Read the charge that OUT4 gives up into the macro
meas tran out4_charge_nc integ i(vsense4) from=36u to=150u
let out4_lost_nc = -1e9*out4_charge_nc
echo "out4_lost_nc = $&out4_lost_nc"

* Time READY against the opening
meas tran ready_fall when v(ready)=0.6 fall=1 td=30u
let ready_fall_us = 1e6*ready_fall
echo "ready_fall_us = $&ready_fall_us"
.endc
.end
