modrail start-up with VDD rising 60 us after VDDD
.include benches/cosim/sequencer_cosim.spice
.include benches/cosim/rtl_product.spice
.include spice/modrail.spice
.option method=gear reltol=1e-4 klu

* VDDD ramped in 10 us, VDD and VREF 60 us later
vsupply vdd_src 0 pwl(0 0 60u 0 70u {vdd})
rsupply vdd_src vdd 0.2
vsupplyd vddd_src 0 pwl(0 0 10u {vddd})
rsupplyd vddd_src vddd 1
vreference vref_src 0 pwl(0 0 60u 0 70u 1.2)
rreference vref_src vref 1k
creference vref 0 1p

* clock and reset come from the VDDD domain, so they rise with it
vclockunit clk_unit 0 pulse(0 1 125n 2n 2n 123n 250n)
bclock clk_src 0 v = v(vddd_src)*v(clk_unit)
rclock clk_src clk 100
vreset rst_src 0 pwl(0 0 10u {vddd})
rreset rst_src rst_n 1k
vmode mode_src 0 0
rmode mode_src slot_1us 1k

* whole macro, with the sequencer RTL behind stdcell drivers
xanalog vdd vddd 0 vref out1 out2 out3 out4 sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive bias_ok force modrail_analog
xdetect vdd vddd 0 clk force stop clock_detector
xsequencer vddd 0 clk rst_n slot_1us bias_ok stop sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive ready sequencer_cosim

* hold capacitors, starting empty and unloaded
chold1 out1 esr1 1u
resr1 esr1 0 0.2
chold2 out2 esr2 1u
resr2 esr2 0 0.2
chold3 out3 esr3 1u
resr3 esr3 0 0.2
chold4 out4 esr4 1u
resr4 esr4 0 0.2

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vddd) v(ready) v(equ) v(bias_ok) v(out1) v(out2) v(out3) v(out4)
+ v(xanalog.xcore.t125) v(xanalog.xcore.t120) v(xanalog.xcore.t075)
+ v(xanalog.xcore.t060) v(xanalog.xcore.t050) v(xanalog.xcore.ib_ref)
+ v(xanalog.xcore.ib_eap) v(xanalog.xcore.ib_ean) v(xanalog.xcore.ib_buf)
+ v(xanalog.xcore.on1_h) v(xanalog.xcore.on2_h) v(xanalog.xcore.on3_h) v(xanalog.xcore.on4_h)
+ v(xanalog.xcore.on1_hb) v(xanalog.xcore.on2_hb) v(xanalog.xcore.on3_hb) v(xanalog.xcore.on4_hb)
+ v(xanalog.xcore.xpass.pg)

* run on until a dozen slots after READY
tran 20n 132u uic
wrdata startup.txt v(vdd) v(ready) v(equ) v(xanalog.xcore.t125) v(xanalog.xcore.t120) v(xanalog.xcore.t075)
+ v(xanalog.xcore.t060) v(xanalog.xcore.t050) v(xanalog.xcore.ib_ref)
+ v(xanalog.xcore.ib_eap) v(xanalog.xcore.ib_ean) v(xanalog.xcore.ib_buf)
+ v(vddd) v(bias_ok) v(out1) v(out2) v(out3) v(out4)

* Count the output switches closed at once, by gate
* A channel counts as closed when its NMOS gate is above half VDD, or its
* PMOS gate below half VDD, once VDD is above 1 V.
let powered = v(vdd) gt 1
let half = 0.5*v(vdd)
let closed1 = (((v(xanalog.xcore.on1_h) gt half) * (v(xanalog.xcore.on1_h) gt 0.4)) + ((v(xanalog.xcore.on1_hb) lt half) * powered)) gt 0
let closed2 = (((v(xanalog.xcore.on2_h) gt half) * (v(xanalog.xcore.on2_h) gt 0.4)) + ((v(xanalog.xcore.on2_hb) lt half) * powered)) gt 0
let closed3 = (((v(xanalog.xcore.on3_h) gt half) * (v(xanalog.xcore.on3_h) gt 0.4)) + ((v(xanalog.xcore.on3_hb) lt half) * powered)) gt 0
let closed4 = (((v(xanalog.xcore.on4_h) gt half) * (v(xanalog.xcore.on4_h) gt 0.4)) + ((v(xanalog.xcore.on4_hb) lt half) * powered)) gt 0
let closed = closed1 + closed2 + closed3 + closed4
let joined = closed gt 1
meas tran switches_closed_max max closed from=0 to=132u
meas tran joined_time integ joined from=0 to=132u
let joined_ns = 1e9*joined_time
echo "joined_ns = $&joined_ns"

* Check the switches and the outputs before READY
meas tran ready_rise when v(ready)=0.6 rise=1
meas tran closed_before_ready max closed from=0 to=$&ready_rise
meas tran out1_before_ready max v(out1) from=0 to=$&ready_rise
meas tran out4_before_ready max v(out4) from=0 to=$&ready_rise
meas tran bias_ok_rise when v(bias_ok)=0.6 rise=1
let bias_ok_us = 1e6*bias_ok_rise
echo "bias_ok_us = $&bias_ok_us"
meas tran out1_end_v find v(out1) at=131.9u
meas tran out2_end_v find v(out2) at=131.9u
meas tran out3_end_v find v(out3) at=131.9u
meas tran out4_end_v find v(out4) at=131.9u
.endc
.end
