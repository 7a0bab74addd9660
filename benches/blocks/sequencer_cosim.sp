Sequencer through co-simulation
.include build/rtl/sg13g2_stdcell.spice
.include benches/cosim/sequencer_cosim.spice
vddd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 125n 2n 2n 123n 250n)
rclk clk_src clk 100

* RST_N released at 0.3 us, then pulsed low for 1 us in phase C of channel 4
vrst rst_src 0 pwl(0 0 0.3u 0 0.302u {vddd} 40.3u {vddd} 40.302u 0 41.3u 0 41.302u {vddd})
rrst rst_src rst_n 1k
vbias bias_src 0 pwl(0 0 0.5u 0 0.502u {vddd})
rbias bias_src bias_ok 1k
vmode mode 0 0
xseq vddd 0 clk rst_n mode bias_ok sel1 sel2 sel3 sel4 on1 on2 on3 on4 eq drive ready sequencer_cosim
.control
save v(ready) v(sel1) v(on1) v(sel4) v(on4) v(eq) v(drive) v(rst_n)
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
.endc
.end
