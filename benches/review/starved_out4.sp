modrail frame after starved OUT4 slots, every output unloaded
.include benches/cosim/sequencer_cosim.spice
.include benches/cosim/rtl_product.spice
.include spice/modrail.spice
.param slot_mode=0 iload1=0 iload2=0 iload3=0 iload4=0

* supplies behind their source resistance, ramped up in 1 us
vsupply vdd_src 0 pwl(0 0 1u {vdd})
rsupply vdd_src vdd 0.2
vsupplyd vddd_src 0 pwl(0 0 1u {vddd})
rsupplyd vddd_src vddd 1
vreference vref_src 0 pwl(0 0 1u 1.2)
rreference vref_src vref 1k
creference vref 0 1p

* clock and controls, 2 ns edges through the SoC driver resistance
vclock clk_src 0 pulse(0 {vddd} 125n 2n 2n 123n 250n)
rclock clk_src clk 100
vreset rst_src 0 pwl(0 0 1u 0 1.002u {vddd})
rreset rst_src rst_n 1k
vmode mode_src 0 {slot_mode*vddd}
rmode mode_src slot_1us 1k

* macro, with the sequencer RTL behind stdcell drivers
xanalog vdd vddd 0 vref pin1 pin2 pin3 pin4 sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive bias_ok force modrail_analog
xdetect vdd vddd 0 clk force stop clock_detector
xsequencer vddd 0 clk rst_n slot_1us bias_ok stop sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive ready sequencer_cosim

* output current sense
vsense1 pin1 out1 0
vsense2 pin2 out2 0
vsense3 pin3 out3 0
vsense4 pin4 out4 0

* hold capacitors off chip
chold1 out1 esr1 1u
resr1 esr1 0 0.2
chold2 out2 esr2 1u
resr2 esr2 0 0.2
chold3 out3 esr3 1u
resr3 esr3 0 0.2
chold4 out4 esr4 1u
resr4 esr4 0 0.2

* loads, switched on as READY rises
bload1 out1 0 i = {iload1}/(1 + exp(-40*(v(ready) - 0.6)))
bload2 out2 0 i = {iload2}/(1 + exp(-40*(v(ready) - 0.6)))
bload3 out3 0 i = {iload3}/(1 + exp(-40*(v(ready) - 0.6)))
bload4 out4 0 i = {iload4}/(1 + exp(-40*(v(ready) - 0.6)))

* precharge the hold capacitors, OUT4 1 V below target
* The run starts from zero without an operating point, because the operating point of the
* whole macro with the co-simulated sequencer does not converge. The targets follow the
* supply ramp, so that no output rises above VDD, and the switches open at 3 us, ten
* time constants of the hold capacitor and its ESR after the ramp.
vprecharge precharge 0 pwl(0 1 3u 1 3.002u 0)
vtarget1 target1 0 pwl(0 0 1u 1.0)
vtarget2 target2 0 pwl(0 0 1u 1.2)
vtarget3 target3 0 pwl(0 0 1u 1.5)
vtarget4 target4 0 pwl(0 0 1u 1.5)
sprecharge1 target1 out1 precharge 0 precharge_switch
sprecharge2 target2 out2 precharge 0 precharge_switch
sprecharge3 target3 out3 precharge 0 precharge_switch
sprecharge4 target4 out4 precharge 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12

.option method=gear reltol=1e-4 klu
.control
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(out3) v(out4) v(on1) v(on2) v(on3) v(on4) v(ready) v(xanalog.xcore.eao) i(vsense1) i(vsense2) i(vsense3) i(vsense4)
+ v(xanalog.xcore.on1_h) v(xanalog.xcore.on1_hb) v(xanalog.xcore.on2_h) v(xanalog.xcore.on2_hb) v(xanalog.xcore.on3_h) v(xanalog.xcore.on3_hb) v(xanalog.xcore.on4_h) v(xanalog.xcore.on4_hb)
tran 20n 84u uic
wrdata frame.txt v(out1) v(out2) v(out3) v(out4) v(on1) v(on2) v(on3) v(on4) v(ready) v(xanalog.xcore.eao) i(vsense1) i(vsense2) i(vsense3) i(vsense4)
+ v(xanalog.xcore.on1_h) v(xanalog.xcore.on1_hb) v(xanalog.xcore.on2_h) v(xanalog.xcore.on2_hb) v(xanalog.xcore.on3_h) v(xanalog.xcore.on3_hb) v(xanalog.xcore.on4_h) v(xanalog.xcore.on4_hb)
.endc
.end
