modrail model, switch edges into the held outputs
.option rshunt=1e9
.include $ROOT/spice/modrail.spice
.option method=gear reltol=1e-4

* supplies and reference
vsupply vdd 0 {vdd}
vsupplyd vddd 0 {vddd}
vreference vref_src 0 1.2
rreference vref_src vref 1k

* detector flag low, as with the clock running
xanalog vdd vddd 0 vref pin1 pin2 pin3 pin4 sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive bias_ok 0 modrail_analog

* one frame of slot controls, 2 ns edges through the SoC driver resistance
* Slot k runs from 2(k-1) us: phase A to 125 ns, phase B to 250 ns, phase C to its end.
vsel1 sel1_src 0 pwl(0 0 0.125u 0 0.127u {vddd} 2u {vddd} 2.002u 0)
vsel2 sel2_src 0 pwl(0 0 2.125u 0 2.127u {vddd} 4u {vddd} 4.002u 0)
vsel3 sel3_src 0 pwl(0 0 4.125u 0 4.127u {vddd} 6u {vddd} 6.002u 0)
vsel4 sel4_src 0 pwl(0 0 6.125u 0 6.127u {vddd} 8u {vddd} 8.002u 0)
von1 on1_src 0 pwl(0 0 0.25u 0 0.252u {vddd} 2u {vddd} 2.002u 0)
von2 on2_src 0 pwl(0 0 2.25u 0 2.252u {vddd} 4u {vddd} 4.002u 0)
von3 on3_src 0 pwl(0 0 4.25u 0 4.252u {vddd} 6u {vddd} 6.002u 0)
von4 on4_src 0 pwl(0 0 6.25u 0 6.252u {vddd} 8u {vddd} 8.002u 0)
vequ equ_src 0 pulse(0 {vddd} 0.125u 2n 2n 123n 2u)
vdrive drive_src 0 pulse(0 {vddd} 0.125u 2n 2n 1.873u 2u)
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

* outputs held 1 % above target behind the hold capacitor's ESR, so the pass device stays off
vout1 out1 0 1.01
vout2 out2 0 1.212
vout3 out3 0 1.515
vout4 out4 0 2.525
resr1 pin1 out1 0.2
resr2 pin2 out2 0.2
resr3 pin3 out3 0.2
resr4 pin4 out4 0.2

.control
set wr_singlescale
set wr_vecnames
save i(vout1) i(vout2) i(vout3) i(vout4)
tran 10n 8.2u
wrdata kick i(vout1) i(vout2) i(vout3) i(vout4)
.endc
.end
