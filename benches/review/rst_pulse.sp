modrail frame, 1 us RST_N pulse in mid-frame
.include benches/cosim/sequencer_cosim.spice
.include benches/cosim/rtl_product.spice
.include spice/modrail.spice
.param slot_mode=0 iload=1m
.param iload1={iload} iload2={iload} iload3={iload} iload4={iload}
.include benches/include/frame_circuit.spice
.option method=gear reltol=1e-4

* pull RST_N low from 44.4 to 45.4 us against its 1 kohm driver
vpulse pulse 0 pwl(0 0 44.4u 0 44.402u 1 45.4u 1 45.402u 0)
spulse rst_n 0 pulse 0 reset_switch
.model reset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(out3) v(out4) v(on1) v(on2) v(on3) v(on4) v(ready) v(rst_n) v(sel1) v(equ) v(drive)
+ v(xanalog.xcore.on1_h) v(xanalog.xcore.on2_h) v(xanalog.xcore.on3_h) v(xanalog.xcore.on4_h)
+ v(xanalog.xcore.xpass.pg) v(vdd) v(xanalog.xcore.eao) i(vsense1) i(vsense2) i(vsense3) i(vsense4)
+ v(xanalog.xcore.on1_hb) v(xanalog.xcore.on2_hb) v(xanalog.xcore.on3_hb) v(xanalog.xcore.on4_hb)
tran 20n 82u uic
wrdata frame.txt v(out1) v(out2) v(out3) v(out4) v(on1) v(on2) v(on3) v(on4) v(ready) v(xanalog.xcore.eao)
+ i(vsense1) i(vsense2) i(vsense3) i(vsense4) v(rst_n) v(sel1) v(equ) v(drive) v(xanalog.xcore.xpass.pg)
+ v(xanalog.xcore.on1_h) v(xanalog.xcore.on2_h) v(xanalog.xcore.on3_h) v(xanalog.xcore.on4_h)
+ v(xanalog.xcore.on1_hb) v(xanalog.xcore.on2_hb) v(xanalog.xcore.on3_hb) v(xanalog.xcore.on4_hb)

* Open every switch and park PG while RST_N is low
let gates = v(xanalog.xcore.on1_h) + v(xanalog.xcore.on2_h) + v(xanalog.xcore.on3_h) + v(xanalog.xcore.on4_h)
let park = v(vdd) - v(xanalog.xcore.xpass.pg)
meas tran rst_fall when v(rst_n)=0.6 fall=1 td=44u
meas tran rst_rise when v(rst_n)=0.6 rise=1 td=44.8u
meas tran gates_before find gates at=$&rst_fall
meas tran gates_open when gates=1.65 fall=1 td=$&rst_fall
let settled_from = rst_fall + 20n
meas tran gates_during max gates from=$&settled_from to=$&rst_rise
meas tran pg_below_vdd max park from=$&settled_from to=$&rst_rise
let open_ns = 1e9*(gates_open - rst_fall)
echo "open_ns = $&open_ns"

* Time the restart from the release of RST_N
meas tran ready_again when v(ready)=0.6 rise=1 td=$&rst_rise
meas tran on1_again when v(on1)=0.6 rise=1 td=$&rst_rise
let restart_ns = 1e9*(ready_again - rst_rise)
let first_on_ns = 1e9*(on1_again - rst_rise)
let restart_periods = restart_ns/250
echo "restart_ns = $&restart_ns"
echo "restart_periods = $&restart_periods"
echo "first_on_ns = $&first_on_ns"

* Follow each output from the pulse to the end
meas tran out1_low min v(out1) from=44u to=82u
meas tran out2_low min v(out2) from=44u to=82u
meas tran out3_low min v(out3) from=44u to=82u
meas tran out4_low min v(out4) from=44u to=82u
meas tran out1_high max v(out1) from=44u to=82u
meas tran out2_high max v(out2) from=44u to=82u
meas tran out3_high max v(out3) from=44u to=82u
meas tran out4_high max v(out4) from=44u to=82u
let out1_low_pct = 100*(out1_low - 1.0)/1.0
let out2_low_pct = 100*(out2_low - 1.2)/1.2
let out3_low_pct = 100*(out3_low - 1.5)/1.5
let out4_low_pct = 100*(out4_low - 2.5)/2.5
let out1_high_pct = 100*(out1_high - 1.0)/1.0
let out2_high_pct = 100*(out2_high - 1.2)/1.2
let out3_high_pct = 100*(out3_high - 1.5)/1.5
let out4_high_pct = 100*(out4_high - 2.5)/2.5
echo "out1_low_pct = $&out1_low_pct"
echo "out2_low_pct = $&out2_low_pct"
echo "out3_low_pct = $&out3_low_pct"
echo "out4_low_pct = $&out4_low_pct"
echo "out1_high_pct = $&out1_high_pct"
echo "out2_high_pct = $&out2_high_pct"
echo "out3_high_pct = $&out3_high_pct"
echo "out4_high_pct = $&out4_high_pct"
.endc
.end
