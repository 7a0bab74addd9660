* Clock stop with OUT1 and OUT2 unloaded

* OUT3 and OUT4 draw 10 uA, a sleeping domain's leakage. At 1 mA a 200 us stop alone
* would take them 200 mV low, which no clocked regulator can recover within two frames.

* The including deck sets stop_at, return_at and stop_level as parameters, and the same
* instants as vectors stop_at and return_at, with the run's end run_stop, in a control
* block ahead of this file.
.include benches/cosim/sequencer_cosim.spice
.include benches/cosim/rtl_frame.spice
.include spice/modrail.spice
.param slot_mode=0 iload=10u
.param iload1=0 iload2=0 iload3={iload} iload4={iload}
.include benches/include/frame_circuit.spice
.option method=gear reltol=1e-4 klu

* hold CLK at the stop level against its 100 ohm driver
vstop stop_gate 0 pwl(0 0 {stop_at} 0 {stop_at + 2n} 1 {return_at} 1 {return_at + 2n} 0)
vlevel level 0 {stop_level}
sstop clk level stop_gate 0 clock_switch
.model clock_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(out3) v(out4) v(on1) v(on2) v(on3) v(on4) v(ready) v(clk) v(force) v(stop) v(vdd)
+ v(xanalog.xcore.on1_h) v(xanalog.xcore.on2_h) v(xanalog.xcore.on3_h) v(xanalog.xcore.on4_h)
+ v(xanalog.xcore.on1_hb) v(xanalog.xcore.on2_hb) v(xanalog.xcore.on3_hb) v(xanalog.xcore.on4_hb)
+ v(xanalog.xcore.drive_h) v(xanalog.xcore.equ_h) v(xanalog.xcore.eao)
+ i(vsense1) i(vsense2) i(vsense3) i(vsense4)
tran 20n $&run_stop uic
wrdata frame.txt v(out1) v(out2) v(out3) v(out4) v(on1) v(on2) v(on3) v(on4) v(ready) v(xanalog.xcore.eao)
+ i(vsense1) i(vsense2) i(vsense3) i(vsense4)
+ v(xanalog.xcore.on1_h) v(xanalog.xcore.on2_h) v(xanalog.xcore.on3_h) v(xanalog.xcore.on4_h)
+ v(xanalog.xcore.on1_hb) v(xanalog.xcore.on2_hb) v(xanalog.xcore.on3_hb) v(xanalog.xcore.on4_hb)

* Time the flag from the last edge and from the return
meas tran vdd_level find v(vdd) at=$&stop_at
let half = vdd_level / 2
meas tran flag_rise when v(force)=$&half rise=1 td=$&stop_at
meas tran flag_fall when v(force)=$&half fall=1 td=$&return_at
meas tran ready_fall when v(ready)=0.6 fall=1 td=$&stop_at
meas tran ready_again when v(ready)=0.6 rise=1 td=$&return_at
let flag_after_stop_ns = 1e9 * (flag_rise - stop_at)
let flag_after_return_ns = 1e9 * (flag_fall - return_at)
let ready_after_stop_ns = 1e9 * (ready_fall - stop_at)
let ready_after_return_ns = 1e9 * (ready_again - return_at)
echo "flag_after_stop_ns = $&flag_after_stop_ns"
echo "flag_after_return_ns = $&flag_after_return_ns"
echo "ready_after_stop_ns = $&ready_after_stop_ns"
echo "ready_after_return_ns = $&ready_after_return_ns"

* Read the level-shifted controls once the flag has settled
let settled = stop_at + 1.5u
meas tran drive_h_stop max v(xanalog.xcore.drive_h) from=$&settled to=$&return_at
meas tran equ_h_stop max v(xanalog.xcore.equ_h) from=$&settled to=$&return_at
meas tran on1_h_stop max v(xanalog.xcore.on1_h) from=$&settled to=$&return_at
meas tran on2_h_stop max v(xanalog.xcore.on2_h) from=$&settled to=$&return_at
meas tran on3_h_stop max v(xanalog.xcore.on3_h) from=$&settled to=$&return_at
meas tran on4_h_stop max v(xanalog.xcore.on4_h) from=$&settled to=$&return_at
meas tran on1_hb_stop min v(xanalog.xcore.on1_hb) from=$&settled to=$&return_at
meas tran on2_hb_stop min v(xanalog.xcore.on2_hb) from=$&settled to=$&return_at
meas tran on3_hb_stop min v(xanalog.xcore.on3_hb) from=$&settled to=$&return_at
meas tran on4_hb_stop min v(xanalog.xcore.on4_hb) from=$&settled to=$&return_at
meas tran ready_stop max v(ready) from=$&settled to=$&return_at

* Charge into each output and its rise over the stop
meas tran out1_stop_charge_pc integ i(vsense1) from=$&stop_at to=$&return_at
meas tran out2_stop_charge_pc integ i(vsense2) from=$&stop_at to=$&return_at
meas tran out3_stop_charge_pc integ i(vsense3) from=$&stop_at to=$&return_at
meas tran out4_stop_charge_pc integ i(vsense4) from=$&stop_at to=$&return_at
let out1_stop_pc = 1e12 * out1_stop_charge_pc
let out2_stop_pc = 1e12 * out2_stop_charge_pc
let out3_stop_pc = 1e12 * out3_stop_charge_pc
let out4_stop_pc = 1e12 * out4_stop_charge_pc
echo "stop_charge_pc = $&out1_stop_pc"
echo "stop_charge_pc = $&out2_stop_pc"
echo "stop_charge_pc = $&out3_stop_pc"
echo "stop_charge_pc = $&out4_stop_pc"
meas tran out1_at_stop find v(out1) at=$&stop_at
meas tran out2_at_stop find v(out2) at=$&stop_at
meas tran out1_stop_max max v(out1) from=$&stop_at to=$&return_at
meas tran out2_stop_max max v(out2) from=$&stop_at to=$&return_at
let out1_stop_rise_mv = 1e3 * (out1_stop_max - out1_at_stop)
let out2_stop_rise_mv = 1e3 * (out2_stop_max - out2_at_stop)
echo "out1_stop_rise_mv = $&out1_stop_rise_mv"
echo "out2_stop_rise_mv = $&out2_stop_rise_mv"

* Read the outputs at the return
meas tran out1_return find v(out1) at=$&return_at
meas tran out2_return find v(out2) at=$&return_at
meas tran out3_return find v(out3) at=$&return_at
meas tran out4_return find v(out4) at=$&return_at

* report the CPU time of the analyses
rusage time
.endc
