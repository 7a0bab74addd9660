modrail start-up from a 10 us supply ramp
.include benches/cosim/sequencer_cosim.spice
.include benches/cosim/rtl_product.spice
.include spice/modrail.spice
.option method=gear reltol=1e-3 rshunt=1e12 klu

* power-up time steps
* At reltol 1e-3 the solver takes steps of 15 to 20 ns through the power-up, which stopped
* the frame runs where the clock detector lets the level shifters go. The corners of this
* source, every 4 ns from 0.3 to 12 us (make steps), hold the steps short through the
* 10 us ramp.
.include $ROOT/build/steps/startup.spice

* supplies ramped together in 10 us behind their source resistance
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 0.2
vsupplyd vddd_src 0 pwl(0 0 10u {vddd})
rsupplyd vddd_src vddd 1
vreference vref_src 0 pwl(0 0 10u 1.2)
rreference vref_src vref 1k
creference vref 0 1p

* clock and controls through the SoC driver resistance
vclock clk_src 0 pulse(0 {vddd} 125n 2n 2n 123n 250n)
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
save v(vdd) v(ready) v(equ) v(out1) v(out2) v(out3) v(out4)
+ v(xanalog.xcore.t125) v(xanalog.xcore.t120) v(xanalog.xcore.t075)
+ v(xanalog.xcore.t060) v(xanalog.xcore.t050) v(xanalog.xcore.ib_ref)
+ v(xanalog.xcore.ib_eap) v(xanalog.xcore.ib_ean) v(xanalog.xcore.ib_buf)

* run on until a dozen slots after READY, with the outputs charging from zero
tran 20n 66u uic
wrdata startup.txt v(vdd) v(ready) v(equ) v(xanalog.xcore.t125) v(xanalog.xcore.t120) v(xanalog.xcore.t075)
+ v(xanalog.xcore.t060) v(xanalog.xcore.t050) v(xanalog.xcore.ib_ref)
+ v(xanalog.xcore.ib_eap) v(xanalog.xcore.ib_ean) v(xanalog.xcore.ib_buf)
meas tran out1_end_v find v(out1) at=65.9u
meas tran out2_end_v find v(out2) at=65.9u
meas tran out3_end_v find v(out3) at=65.9u
meas tran out4_end_v find v(out4) at=65.9u

* report the CPU time of the analyses
rusage time
.endc
.end
