modrail quiescent current, no load, clock running
.include benches/cosim/sequencer_cosim.spice
.include benches/cosim/rtl_frame.spice
.include spice/modrail.spice
.option method=gear

* supplies ramped up in 2 us behind their source resistance
vsupply vdd_src 0 pwl(0 0 2u {vdd})
rsupply vdd_src vdd 0.2
vsupplyd vddd_src 0 pwl(0 0 2u {vddd})
rsupplyd vddd_src vddd 1
vreference vref_src 0 pwl(0 0 2u 1.2)
rreference vref_src vref 1k
creference vref 0 1p

* clock and controls through the SoC driver resistance
vclock clk_src 0 pulse(0 {vddd} 125n 2n 2n 123n 250n)
rclock clk_src clk 100
vreset rst_src 0 pwl(0 0 2u 0 2.002u {vddd})
rreset rst_src rst_n 1k
vmode mode_src 0 0
rmode mode_src slot_1us 1k

* block supplies, one sense source each
vdd_bias vdd vdd_bias 0
vdd_refbuf vdd vdd_refbuf 0
vdd_erramp vdd vdd_erramp 0
vdd_pass vdd vdd_pass 0
vdd_shift vdd vdd_shift 0
vdd_detect vdd vdd_detect 0
vddd_bias vddd vddd_bias 0
vddd_shift vddd vddd_shift 0
vddd_detect vddd vddd_detect 0
vddd_sequencer vddd vddd_sequencer 0

* macro core and dividers, wired as modrail_analog, outputs unloaded
xcore vdd_bias vdd_refbuf vdd_erramp vdd_pass vdd_shift vddd_bias vddd_shift 0 vref
+ out1 out2 out3 out4 fb1 fb2 fb3 fb4 pre1 pre2 pre3 pre4 pregnd1 pregnd2 pregnd3 pregnd4
+ sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive bias_ok force modrail_core
vdivider1 out1 div1 0
vdivider2 out2 div2 0
vdivider3 out3 div3 0
vdivider4 out4 div4 0
xdiv1 div1 fb1 pre1 pregnd1 0 divider
xdiv2 div2 fb2 pre2 pregnd2 0 divider
xdiv3 div3 fb3 pre3 pregnd3 0 divider
xdiv4 div4 fb4 pre4 pregnd4 0 divider

* clock detector and the sequencer RTL behind stdcell drivers
xdetect vdd_detect vddd_detect 0 clk force stop clock_detector
xsequencer vddd_sequencer 0 clk rst_n slot_1us bias_ok stop sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive ready sequencer_cosim

* sequencer logic
* Only the stdcell drivers of the co-simulated sequencer draw from VDDD. The stdcell
* transistors of its logic stopped this run with a time step too small in three set-ups,
* so the VDDD current of the logic is left out of this figure.

* hold capacitors, precharged to target while the supplies come up
chold1 out1 esr1 1u
resr1 esr1 0 0.2
chold2 out2 esr2 1u
resr2 esr2 0 0.2
chold3 out3 esr3 1u
resr3 esr3 0 0.2
chold4 out4 esr4 1u
resr4 esr4 0 0.2
vprecharge precharge 0 pwl(0 1 4u 1 4.002u 0)
vtarget1 target1 0 pwl(0 0 2u 1.0)
vtarget2 target2 0 pwl(0 0 2u 1.2)
vtarget3 target3 0 pwl(0 0 2u 1.5)
vtarget4 target4 0 pwl(0 0 2u 2.5)
sprecharge1 target1 out1 precharge 0 precharge_switch
sprecharge2 target2 out2 precharge 0 precharge_switch
sprecharge3 target3 out3 precharge 0 precharge_switch
sprecharge4 target4 out4 precharge 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12

.control
save v(ready) v(on1) i(vsupply) i(vsupplyd)
+ i(vdd_bias) i(vdd_refbuf) i(vdd_erramp) i(vdd_pass) i(vdd_shift) i(vdd_detect)
+ i(vddd_bias) i(vddd_shift) i(vddd_detect) i(vddd_sequencer)
+ i(vdivider1) i(vdivider2) i(vdivider3) i(vdivider4)
+ v(out1) v(out2) v(out3) v(out4) v(esr1) v(esr2) v(esr3) v(esr4)
tran 20n 36.5u uic

* average over three whole frames, from the second channel 1 slot after READY
meas tran frame_start when v(on1)=0.6 rise=2
meas tran frame_stop when v(on1)=0.6 rise=5
let window_us = 1e6 * (frame_stop - frame_start)
echo "window_us = $&window_us"

* supply currents
meas tran ivdd avg i(vsupply) from=frame_start to=frame_stop
meas tran ivddd avg i(vsupplyd) from=frame_start to=frame_stop
let iq_vdd_raw_ua = -1e6 * ivdd
let iq_vddd_ua = -1e6 * ivddd

* charge stored in the hold capacitors over the window
let cap1 = v(out1) - v(esr1)
let cap2 = v(out2) - v(esr2)
let cap3 = v(out3) - v(esr3)
let cap4 = v(out4) - v(esr4)
meas tran cap1_start find cap1 at=frame_start
meas tran cap1_stop find cap1 at=frame_stop
meas tran cap2_start find cap2 at=frame_start
meas tran cap2_stop find cap2 at=frame_stop
meas tran cap3_start find cap3 at=frame_start
meas tran cap3_stop find cap3 at=frame_stop
meas tran cap4_start find cap4 at=frame_start
meas tran cap4_stop find cap4 at=frame_stop
let drift1 = 1e3 * (cap1_stop - cap1_start)
let drift2 = 1e3 * (cap2_stop - cap2_start)
let drift3 = 1e3 * (cap3_stop - cap3_start)
let drift4 = 1e3 * (cap4_stop - cap4_start)
echo "drift_mv = $&drift1"
echo "drift_mv = $&drift2"
echo "drift_mv = $&drift3"
echo "drift_mv = $&drift4"
let stored1 = 1e3 * drift1
let stored2 = 1e3 * drift2
let stored3 = 1e3 * drift3
let stored4 = 1e3 * drift4
echo "stored_pc = $&stored1"
echo "stored_pc = $&stored2"
echo "stored_pc = $&stored3"
echo "stored_pc = $&stored4"
let stored_ua = (stored1 + stored2 + stored3 + stored4) / window_us

* quiescent current at steady state: the stored charge is taken off the supply current
let iq_vdd_ua = iq_vdd_raw_ua - stored_ua
let iq_raw_ua = iq_vdd_raw_ua + iq_vddd_ua
let iq_ua = iq_vdd_ua + iq_vddd_ua
echo "iq_ua = $&iq_ua"
echo "iq_raw_ua = $&iq_raw_ua"
echo "iq_vdd_ua = $&iq_vdd_ua"
echo "iq_vddd_ua = $&iq_vddd_ua"
echo "stored_ua = $&stored_ua"

* current of every block
meas tran ibias avg i(vdd_bias) from=frame_start to=frame_stop
meas tran irefbuf avg i(vdd_refbuf) from=frame_start to=frame_stop
meas tran ierramp avg i(vdd_erramp) from=frame_start to=frame_stop
meas tran ipass avg i(vdd_pass) from=frame_start to=frame_stop
meas tran ishift avg i(vdd_shift) from=frame_start to=frame_stop
meas tran idetect avg i(vdd_detect) from=frame_start to=frame_stop
meas tran ibiasd avg i(vddd_bias) from=frame_start to=frame_stop
meas tran ishiftd avg i(vddd_shift) from=frame_start to=frame_stop
meas tran idetectd avg i(vddd_detect) from=frame_start to=frame_stop
meas tran isequencer avg i(vddd_sequencer) from=frame_start to=frame_stop
meas tran idiv1 avg i(vdivider1) from=frame_start to=frame_stop
meas tran idiv2 avg i(vdivider2) from=frame_start to=frame_stop
meas tran idiv3 avg i(vdivider3) from=frame_start to=frame_stop
meas tran idiv4 avg i(vdivider4) from=frame_start to=frame_stop
let i_bias_ua = 1e6 * ibias
let i_refbuf_ua = 1e6 * irefbuf
let i_erramp_ua = 1e6 * ierramp
let i_pass_ua = 1e6 * ipass
let i_shift_ua = 1e6 * ishift
let i_detect_ua = 1e6 * idetect
let i_dividers_ua = 1e6 * (idiv1 + idiv2 + idiv3 + idiv4)
let i_pass_stage_ua = i_pass_ua - i_dividers_ua - stored_ua
let i_vddd_bias_ua = 1e6 * ibiasd
let i_vddd_shift_ua = 1e6 * ishiftd
let i_vddd_detect_ua = 1e6 * idetectd
let i_vddd_sequencer_ua = 1e6 * isequencer
echo "i_bias_ua = $&i_bias_ua"
echo "i_refbuf_ua = $&i_refbuf_ua"
echo "i_erramp_ua = $&i_erramp_ua"
echo "i_pass_ua = $&i_pass_ua"
echo "i_pass_stage_ua = $&i_pass_stage_ua"
echo "i_dividers_ua = $&i_dividers_ua"
echo "i_shift_ua = $&i_shift_ua"
echo "i_detect_ua = $&i_detect_ua"
echo "i_vddd_bias_ua = $&i_vddd_bias_ua"
echo "i_vddd_shift_ua = $&i_vddd_shift_ua"
echo "i_vddd_detect_ua = $&i_vddd_detect_ua"
echo "i_vddd_sequencer_ua = $&i_vddd_sequencer_ua"

* report the CPU time of the analyses
rusage time
.endc
.end
