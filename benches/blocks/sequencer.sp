Sequencer on stdcell transistors
.option method=gear reltol=1e-4

* supply of the level shifter loads, and the controls through their source resistance
vddd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 125n 2n 2n 123n 250n)
rclk clk_src logic_clk 100
vrst rst_src 0 pwl(0 0 0.3u 0 0.302u {vddd})
rrst rst_src logic_rst_n 1k
vbias bias_src 0 pwl(0 0 0.5u 0 0.502u {vddd})
rbias bias_src logic_bias_ok 1k
vmode mode_src 0 0
rmode mode_src logic_slot_1us 1k
vstop stop_src 0 0
rstop stop_src logic_stop 1k

* sequencer on its own supply, loaded like the macro
vsupplylogic logic_vddd 0 {vddd}
.include benches/include/sequencer_logic.spice

.control
save v(logic_ready) v(logic_sel1) v(logic_on1) v(logic_on4) v(logic_eq) v(logic_drive) i(vsupplylogic)
tran 5n 42u

* hold and slot 1
meas tran ready_t when v(logic_ready)=0.6 rise=1
let hold_cycles = (ready_t - 0.5u) / 250n
echo "hold_cycles = $&hold_cycles"
meas tran drive_up when v(logic_drive)=0.6 rise=1
meas tran on1_close when v(logic_on1)=0.6 rise=1
let phase_b_ns = (on1_close - drive_up) / 1n
let first_close_ns = (on1_close - ready_t) / 1n
echo "phase_b_ns = $&phase_b_ns"
echo "first_close_ns = $&first_close_ns"
meas tran on4_close when v(logic_on4)=0.6 rise=1
let on4_after_ready_us = (on4_close - ready_t) / 1u
echo "on4_after_ready_us = $&on4_after_ready_us"

* VDDD current of the logic, in the hold and over two whole frames
meas tran frame_start when v(logic_on1)=0.6 rise=1
meas tran frame_stop when v(logic_on1)=0.6 rise=3
meas tran ihold avg i(vsupplylogic) from=5u to=20u
meas tran iframes avg i(vsupplylogic) from=frame_start to=frame_stop
let ihold_logic_ua = -1e6 * ihold
let ivddd_logic_ua = -1e6 * iframes
echo "ihold_logic_ua = $&ihold_logic_ua"
echo "ivddd_logic_ua = $&ivddd_logic_ua"
.endc
.end
