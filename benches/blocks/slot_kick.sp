* Slot opening kick, one slot change
.include spice/modrail.spice
.param channel=4 above=5m iload1=0
.option reltol=1e-4 method=gear rshunt=1e9

* supplies and reference
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.2
vsupplyd vddd 0 {vddd}
vreference vref_src 0 1.2
rreference vref_src vref 1k
creference vref 0 1p

* slot of the previous channel from 0, slot of the channel under test from 2 us
* Controls come at VDDD level with 2 ns edges through 1 kohm, as from the sequencer.
.param previous={channel == 1 ? 4 : channel - 1}
.param hi={vddd}
vsel1 sel1_src 0 pwl(0 0 125n 0 127n {hi*(previous==1)} 2u {hi*(previous==1)} 2.002u 0 2.125u 0 2.127u {hi*(channel==1)})
vsel2 sel2_src 0 pwl(0 0 125n 0 127n {hi*(previous==2)} 2u {hi*(previous==2)} 2.002u 0 2.125u 0 2.127u {hi*(channel==2)})
vsel3 sel3_src 0 pwl(0 0 125n 0 127n {hi*(previous==3)} 2u {hi*(previous==3)} 2.002u 0 2.125u 0 2.127u {hi*(channel==3)})
vsel4 sel4_src 0 pwl(0 0 125n 0 127n {hi*(previous==4)} 2u {hi*(previous==4)} 2.002u 0 2.125u 0 2.127u {hi*(channel==4)})
von1 on1_src 0 pwl(0 0 250n 0 252n {hi*(previous==1)} 2u {hi*(previous==1)} 2.002u 0 2.25u 0 2.252u {hi*(channel==1)})
von2 on2_src 0 pwl(0 0 250n 0 252n {hi*(previous==2)} 2u {hi*(previous==2)} 2.002u 0 2.25u 0 2.252u {hi*(channel==2)})
von3 on3_src 0 pwl(0 0 250n 0 252n {hi*(previous==3)} 2u {hi*(previous==3)} 2.002u 0 2.25u 0 2.252u {hi*(channel==3)})
von4 on4_src 0 pwl(0 0 250n 0 252n {hi*(previous==4)} 2u {hi*(previous==4)} 2.002u 0 2.25u 0 2.252u {hi*(channel==4)})
vequ equ_src 0 pwl(0 0 125n 0 127n {hi} 250n {hi} 252n 0 2.125u 0 2.127u {hi} 2.25u {hi} 2.252u 0)
vdrive drive_src 0 pwl(0 0 125n 0 127n {hi} 2u {hi} 2.002u 0 2.125u 0 2.127u {hi})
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

* macro without its sequencer
* detector flag low, as with the clock running
xanalog vdd vddd 0 vref pin1 pin2 pin3 pin4 sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive bias_ok 0 modrail_analog

* output current sense
vsense1 pin1 out1 0
vsense2 pin2 out2 0
vsense3 pin3 out3 0
vsense4 pin4 out4 0

* hold capacitors, with channel 1 loaded
chold1 out1 esr1 1u
resr1 esr1 0 0.2
chold2 out2 esr2 1u
resr2 esr2 0 0.2
chold3 out3 esr3 1u
resr3 esr3 0 0.2
chold4 out4 esr4 1u
resr4 esr4 0 0.2
iload1 out1 0 {iload1}

* outputs held at target through the operating point, the one under test slightly above
* The bench switches open at 20 ns, in phase A, while every output switch is open.
vrelease release 0 pwl(0 1 20n 1 22n 0)
vtarget1 target1 0 {1.0 + above*(channel==1)}
vtarget2 target2 0 {1.2 + above*(channel==2)}
vtarget3 target3 0 {1.5 + above*(channel==3)}
vtarget4 target4 0 {2.5 + above*(channel==4)}
shold1 target1 out1 release 0 hold_switch
shold2 target2 out2 release 0 hold_switch
shold3 target3 out3 release 0 hold_switch
shold4 target4 out4 release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12

.control
set wr_singlescale
set wr_vecnames
save v(xanalog.xcore.eao) v(xanalog.xcore.xpass.pg) v(xanalog.xcore.xpass.vp)
+ v(xanalog.xcore.xerramp.inr) v(xanalog.xcore.xerramp.inf) v(xanalog.xcore.t125)
+ v(out1) v(out2) v(out3) v(out4) i(vsense1) i(vsense2) i(vsense3) i(vsense4)
foreach channel 1 2 3 4
  alterparam channel = $channel
  reset
  tran 0.5n 4.1u 0 0.5n
  echo "slot change into channel $channel"
  let ipass = i(vsense1) + i(vsense2) + i(vsense3) + i(vsense4)
  let error_mv = 1e3 * (v(xanalog.xcore.xerramp.inf) - v(xanalog.xcore.xerramp.inr))
  wrdata slot_kick_$channel v(xanalog.xcore.eao) v(xanalog.xcore.xpass.pg) v(xanalog.xcore.xpass.vp)
  + v(xanalog.xcore.xerramp.inr) v(xanalog.xcore.xerramp.inf) v(xanalog.xcore.t125) ipass v(out$channel)

  * phase B
  meas tran vp_b_max_v max v(xanalog.xcore.xpass.vp) from=2.125u to=2.25u
  meas tran inr_b_end_v find v(xanalog.xcore.xerramp.inr) at=2.249u

  * first 200 ns of phase C
  meas tran error_c_min_mv min error_mv from=2.25u to=2.45u
  meas tran eao_c_min_v min v(xanalog.xcore.eao) from=2.25u to=2.45u
  meas tran ipass_c_peak max ipass from=2.25u to=2.45u
  meas tran early_charge integ i(vsense$channel) from=2.25u to=2.45u
  meas tran slot_charge integ i(vsense$channel) from=2.25u to=4.0u
  meas tran eao_end_v find v(xanalog.xcore.eao) at=4.0u
  let ipass_c_peak_ma = 1e3 * ipass_c_peak
  let early_charge_pc = 1e12 * early_charge
  let slot_charge_pc = 1e12 * slot_charge
  echo "ipass_c_peak_ma = $&ipass_c_peak_ma"
  echo "early_charge_pc = $&early_charge_pc"
  echo "slot_charge_pc = $&slot_charge_pc"
  destroy all
end
.endc
.end
