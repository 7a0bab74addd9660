* Slot after a starved slot
.include spice/modrail.spice
.param below=1.0 above=5m
.option reltol=1e-4 method=gear rshunt=1e9

* supplies and reference
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.2
vsupplyd vddd 0 {vddd}
vreference vref_src 0 1.2
rreference vref_src vref 1k
creference vref 0 1p

* channel 4 slot from 0, channel 1 slot from 2 us, channel 2 slot from 4 us
* Controls come at VDDD level with 2 ns edges through 1 kohm, as from the sequencer.
.param hi={vddd}
vsel1 sel1_src 0 pwl(0 0 2.125u 0 2.127u {hi} 4u {hi} 4.002u 0)
vsel2 sel2_src 0 pwl(0 0 4.125u 0 4.127u {hi})
vsel3 sel3_src 0 0
vsel4 sel4_src 0 pwl(0 0 125n 0 127n {hi} 2u {hi} 2.002u 0)
von1 on1_src 0 pwl(0 0 2.25u 0 2.252u {hi} 4u {hi} 4.002u 0)
von2 on2_src 0 pwl(0 0 4.25u 0 4.252u {hi})
von3 on3_src 0 0
von4 on4_src 0 pwl(0 0 250n 0 252n {hi} 2u {hi} 2.002u 0)
vequ equ_src 0 pwl(0 0 125n 0 127n {hi} 250n {hi} 252n 0 2.125u 0 2.127u {hi} 2.25u {hi} 2.252u 0
+ 4.125u 0 4.127u {hi} 4.25u {hi} 4.252u 0)
vdrive drive_src 0 pwl(0 0 125n 0 127n {hi} 2u {hi} 2.002u 0 2.125u 0 2.127u {hi} 4u {hi} 4.002u 0 4.125u 0 4.127u {hi})
rsel1 sel1_src sel1 1k
rsel2 sel2_src sel2 1k
rsel3 sel3_src sel3 1k
rsel4 sel4_src sel4 1k
ron1 on1_src on1 1k
ron2 on2_src on2 1k
ron3 on3_src on3 1k
ron4 on4_src on4 1k
requ equ_src equ 1k
rdrive drive_src drive 1k

* macro without its sequencer, detector flag low as with the clock running
xanalog vdd vddd 0 vref pin1 pin2 pin3 pin4 sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive bias_ok 0 modrail_analog

* output current sense
vsense1 pin1 out1 0
vsense2 pin2 out2 0
vsense3 pin3 out3 0
vsense4 pin4 out4 0

* hold capacitors, every output unloaded
chold1 out1 esr1 1u
resr1 esr1 0 0.2
chold2 out2 esr2 1u
resr2 esr2 0 0.2
chold3 out3 esr3 1u
resr3 esr3 0 0.2
chold4 out4 esr4 1u
resr4 esr4 0 0.2

* outputs held through the operating point, OUT4 far below target, OUT1 and OUT2 above it
* The bench switches open at 20 ns, in phase A, while every output switch is open.
vrelease release 0 pwl(0 1 20n 1 22n 0)
vtarget1 target1 0 {1.0 + above}
vtarget2 target2 0 {1.2 + above}
vtarget3 target3 0 1.5
vtarget4 target4 0 {2.5 - below}
shold1 target1 out1 release 0 hold_switch
shold2 target2 out2 release 0 hold_switch
shold3 target3 out3 release 0 hold_switch
shold4 target4 out4 release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12

.control
set wr_singlescale
set wr_vecnames
save v(xanalog.xcore.eao) v(xanalog.xcore.xerramp.vx) v(xanalog.xcore.xerramp.xn1) v(xanalog.xcore.xerramp.xn2)
+ v(xanalog.xcore.xerramp.y1) v(xanalog.xcore.xerramp.inr) v(xanalog.xcore.xerramp.inf)
+ v(out1) v(out2) v(out4) i(vsense1) i(vsense2) i(vsense4)
tran 0.5n 6u 0 0.5n
wrdata starved_slot v(xanalog.xcore.eao) v(xanalog.xcore.xerramp.vx) v(xanalog.xcore.xerramp.xn1)
+ v(xanalog.xcore.xerramp.xn2) v(xanalog.xcore.xerramp.y1) v(out1) v(out2) v(out4) i(vsense1) i(vsense2) i(vsense4)
+ v(xanalog.xcore.xerramp.inr) v(xanalog.xcore.xerramp.inf)

* end of the starved channel 4 slot
meas tran xn1_a_v find v(xanalog.xcore.xerramp.xn1) at=1.99u
meas tran y1_a_v find v(xanalog.xcore.xerramp.y1) at=1.99u
meas tran charge4 integ i(vsense4) from=0.25u to=2u
let charge4_pc = 1e12 * charge4
echo "charge4_pc = $&charge4_pc"

* channel 1 slot
meas tran xn1_1_v find v(xanalog.xcore.xerramp.xn1) at=2.249u
meas tran xn2_1_v find v(xanalog.xcore.xerramp.xn2) at=2.249u
meas tran y1_1_v find v(xanalog.xcore.xerramp.y1) at=2.249u
meas tran vx_1_v find v(xanalog.xcore.xerramp.vx) at=2.249u
meas tran eao_1_v find v(xanalog.xcore.eao) at=2.26u
meas tran eao_1_min_v min v(xanalog.xcore.eao) from=2.25u to=2.45u
meas tran charge1 integ i(vsense1) from=2.25u to=4u
let charge1_pc = 1e12 * charge1
echo "charge1_pc = $&charge1_pc"

* channel 2 slot
meas tran eao_2_v find v(xanalog.xcore.eao) at=4.26u
meas tran eao_2_min_v min v(xanalog.xcore.eao) from=4.25u to=4.45u
meas tran charge2 integ i(vsense2) from=4.25u to=6u
let charge2_pc = 1e12 * charge2
echo "charge2_pc = $&charge2_pc"
.endc
.end
