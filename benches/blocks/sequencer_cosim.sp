Sequencer through co-simulation
.include build/rtl/sg13g2_stdcell.spice
.include benches/cosim/sequencer_cosim.spice
.include benches/cosim/rtl_product.spice
vddd vddd 0 {vddd}

* Clock, held low from 50.3 us to 53.3 us
vclkfree clk_free 0 pulse(0 {vddd} 125n 2n 2n 123n 250n)
vgate clk_gate 0 pwl(0 1 50.3u 1 50.301u 0 53.3u 0 53.301u 1)
bclk clk_src 0 v = v(clk_free) * v(clk_gate)
rclk clk_src clk 100

* RST_N released at 0.3 us, then pulsed low for 1 us in phase C of channel 4
vrst rst_src 0 pwl(0 0 0.3u 0 0.302u {vddd} 40.3u {vddd} 40.302u 0 41.3u 0 41.302u {vddd})
rrst rst_src rst_n 1k
vbias bias_src 0 pwl(0 0 0.5u 0 0.502u {vddd})
rbias bias_src bias_ok 1k
vmode mode 0 0

* STOP as the missing-clock detector raises it, 0.5 us into the stop and until 0.7 us after the clock returns
vstop stop_src 0 pwl(0 0 50.8u 0 50.802u {vddd} 54.0u {vddd} 54.002u 0)
rstop stop_src stop 1k
xseq vddd 0 clk rst_n mode bias_ok stop sel1 sel2 sel3 sel4 on1 on2 on3 on4 eq drive ready sequencer_cosim
.control
save v(ready) v(sel1) v(on1) v(on2) v(on3) v(on4) v(sel4) v(eq) v(drive) v(rst_n) v(stop)
tran 5n 60u

* power-on hold
meas tran ready_t when v(ready)=0.6 rise=1 from=0.2u
let hold_cycles = (ready_t - 0.5u) / 250n
echo "hold_cycles = $&hold_cycles"

* slot 1 after the hold passes through the break and the equalise phase
meas tran sel1_break when v(sel1)=0.6 fall=1 from=0.6u
meas tran drive_up when v(drive)=0.6 rise=1
meas tran on1_close when v(on1)=0.6 rise=1
let break_lead_ns = (ready_t - sel1_break) / 1n
let phase_b_ns = (on1_close - drive_up) / 1n
let first_close_ns = (on1_close - ready_t) / 1n
echo "break_lead_ns = $&break_lead_ns"
echo "phase_b_ns = $&phase_b_ns"
echo "first_close_ns = $&first_close_ns"
meas tran on4_rise when v(on4)=0.6 rise=1
meas tran sel4_rise when v(sel4)=0.6 rise=1
meas tran eq_rise when v(eq)=0.6 rise=2
meas tran eq_fall when v(eq)=0.6 fall=2

* reset pulse: switches open at once, cycling restarts without the hold
meas tran reset_fall when v(rst_n)=0.6 fall=1 from=40u
meas tran reset_rise when v(rst_n)=0.6 rise=1 from=40.5u
meas tran on4_open when v(on4)=0.6 fall=1 from=40u
meas tran drive_down when v(drive)=0.6 fall=1 from=40u
meas tran sel1_hold when v(sel1)=0.6 rise=1 from=40u
meas tran ready_again when v(ready)=0.6 rise=1 from=41u
let reset_open_ns = (on4_open - reset_fall) / 1n
let reset_park_ns = (drive_down - reset_fall) / 1n
let reset_hold_ns = (sel1_hold - reset_fall) / 1n
let restart_periods = (ready_again - reset_rise) / 250n
echo "reset_open_ns = $&reset_open_ns"
echo "reset_park_ns = $&reset_park_ns"
echo "reset_hold_ns = $&reset_hold_ns"
echo "restart_periods = $&restart_periods"

* clock stopped: STOP opens the frozen switch and parks PG with no clock
let on_any = v(on1) + v(on2) + v(on3) + v(on4)
meas tran on_frozen find on_any at=50.7u
meas tran stop_rise when v(stop)=0.6 rise=1
meas tran stop_fall when v(stop)=0.6 fall=1
meas tran stop_open when on_any=0.6 fall=1 from=50.7u
meas tran stop_drive_down when v(drive)=0.6 fall=1 from=50.7u
meas tran stop_ready_down when v(ready)=0.6 fall=1 from=50.7u
let stop_frozen_on_v = on_frozen
let stop_open_ns = (stop_open - stop_rise) / 1n
let stop_park_ns = (stop_drive_down - stop_rise) / 1n
let stop_ready_ns = (stop_ready_down - stop_rise) / 1n
echo "stop_frozen_on_v = $&stop_frozen_on_v"
echo "stop_open_ns = $&stop_open_ns"
echo "stop_park_ns = $&stop_park_ns"
echo "stop_ready_ns = $&stop_ready_ns"

* return: slot 1 again through phases A and B, without the hold
meas tran return_ready when v(ready)=0.6 rise=1 from=53u
meas tran return_drive when v(drive)=0.6 rise=1 from=53u
meas tran return_on1 when v(on1)=0.6 rise=1 from=53u
meas tran return_first_on when on_any=0.6 rise=1 from=53u
let return_periods = (return_ready - stop_fall) / 250n
let return_close_ns = (return_on1 - return_ready) / 1n
let return_phase_b_ns = (return_on1 - return_drive) / 1n
let return_first_is_on1 = return_first_on = return_on1
echo "return_periods = $&return_periods"
echo "return_close_ns = $&return_close_ns"
echo "return_phase_b_ns = $&return_phase_b_ns"
echo "return_first_is_on1 = $&return_first_is_on1"
.endc
.end
