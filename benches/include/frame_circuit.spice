* Frame testbench circuit

* supplies behind their source resistance, ramped up in 1 us
vsupply vdd_src 0 pwl(0 0 1u {vdd})
rsupply vdd_src vdd 0.2
vsupplyd vddd_src 0 pwl(0 0 1u {vddd})
rsupplyd vddd_src vddd 1
vreference vref_src 0 pwl(0 0 1u 1.2)
rreference vref_src vref 1k
creference vref 0 1p

* power-up time steps
* The frame decks run at reltol 1e-3. Through the power-up, where the bias starts and the
* clock detector lets the level shifters go, the solver then took steps of 15 to 20 ns
* and stopped with a time step too small in about half of the starts, and in one of 21
* with a corner every 8 ns. The corners of this source, every 4 ns from 0.3 to 1.6 us
* (make steps), hold the steps there. A pulse train does not do it, because the
* simulator sets no breakpoint at its corners.
.include $ROOT/build/steps/frame.spice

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

* precharge the hold capacitors to target
* The run starts from zero without an operating point, because the operating point of the
* whole macro with the co-simulated sequencer does not converge. The targets follow the
* supply ramp, so that no output rises above VDD, and the switches open at 3 us, ten
* time constants of the hold capacitor and its ESR after the ramp. With the frame
* library's short hold READY rises at about 1.9 us, and the targets carry the loads
* from then until 3 us.
vprecharge precharge 0 pwl(0 1 3u 1 3.002u 0)
vtarget1 target1 0 pwl(0 0 1u 1.0)
vtarget2 target2 0 pwl(0 0 1u 1.2)
vtarget3 target3 0 pwl(0 0 1u 1.5)
vtarget4 target4 0 pwl(0 0 1u 2.5)
sprecharge1 target1 out1 precharge 0 precharge_switch
sprecharge2 target2 out2 precharge 0 precharge_switch
sprecharge3 target3 out3 precharge 0 precharge_switch
sprecharge4 target4 out4 precharge 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
