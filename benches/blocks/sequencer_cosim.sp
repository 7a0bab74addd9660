Sequencer through co-simulation
.include build/rtl/sg13g2_stdcell.spice
.include benches/cosim/sequencer_cosim.spice
vddd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 125n 2n 2n 123n 250n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 0.3u 0 0.302u {vddd})
rrst rst_src rst_n 1k
vbias bias_src 0 pwl(0 0 0.5u 0 0.502u {vddd})
rbias bias_src bias_ok 1k
vmode mode 0 0
xseq vddd 0 clk rst_n mode bias_ok sel1 sel2 sel3 sel4 on1 on2 on3 on4 eq drive ready sequencer_cosim
.control
save v(ready) v(sel1) v(on1) v(sel4) v(on4) v(eq) v(drive)
tran 5n 60u
meas tran ready_t when v(ready)=0.6 rise=1 from=0.2u
print v(ready)[0] v(ready)[100] v(ready)[1000] v(ready)[length(v(ready))-1] v(sel1)[length(v(ready))-1] v(eq)[length(v(ready))-1]
let hold_cycles = (ready_t - 0.5u) / 250n
echo "hold_cycles = $&hold_cycles"
meas tran on4_rise when v(on4)=0.6 rise=1
meas tran sel4_rise when v(sel4)=0.6 rise=1
meas tran eq_rise when v(eq)=0.6 rise=2
meas tran eq_fall when v(eq)=0.6 fall=2
.endc
.end
