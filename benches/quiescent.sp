modrail quiescent current, no load, clock running
.include benches/cosim/sequencer_cosim.spice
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

* whole macro, outputs unloaded, with the sequencer RTL behind stdcell drivers
* The transistor-level sequencer stopped this run with a time step too small, so the
* VDDD figure holds the stdcell drivers but not the sequencer's own logic.
xanalog vdd vddd 0 vref out1 out2 out3 out4 sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive bias_ok modrail_analog
xsequencer vddd 0 clk rst_n slot_1us bias_ok sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive ready sequencer_cosim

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
tran 20n 52u uic

* average over the two whole frames that follow the first one after READY
meas tran frame_start when v(on1)=0.6 rise=2
meas tran frame_stop when v(on1)=0.6 rise=4
meas tran ivdd avg i(vsupply) from=frame_start to=frame_stop
meas tran ivddd avg i(vsupplyd) from=frame_start to=frame_stop
let iq_vdd_ua = -1e6 * ivdd
let iq_vddd_ua = -1e6 * ivddd
let iq_ua = iq_vdd_ua + iq_vddd_ua
echo "iq_ua = $&iq_ua"
echo "iq_vdd_ua = $&iq_vdd_ua"
echo "iq_vddd_ua = $&iq_vddd_ua"
.endc
.end
