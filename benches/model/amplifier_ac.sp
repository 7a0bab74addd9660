modrail model, amplifier poles, preset level and slew rate with the outputs held at target
.option rshunt=1e9
.include $ROOT/spice/modrail.spice
.include $ROOT/benches/include/held_channel.spice
.param iload=0

* supplies and reference
vsupply vdd 0 {vdd}
vsupplyd vddd 0 {vddd}
vreference vref_src 0 1.2
rreference vref_src vref 1k

xcore vdd vdd vdd vdd vdd vddd vddd 0 vref out1 out2 out3 out4 fb_amp1 fb_amp2 fb_amp3 fb_amp4 pre1 pre2 pre3 pre4 pregnd1 pregnd2 pregnd3 pregnd4
+ sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive bias_ok 0 modrail_core

* dividers, each feedback input offset to pass 1 mA on its channel
xdiv1 out1 fb_div1 pre1 pregnd1 0 divider
xdiv2 out2 fb_div2 pre2 pregnd2 0 divider
xdiv3 out3 fb_div3 pre3 pregnd3 0 divider
xdiv4 out4 fb_div4 pre4 pregnd4 0 divider
vinject1 fb_amp1 fb_div1 dc {inject1} ac 0 pulse({inject1} {inject1 - 10m} 0.5u 1n 1n 1u 2u)
vinject2 fb_amp2 fb_div2 dc {inject2} ac 0
vinject3 fb_amp3 fb_div3 dc {inject3} ac 0
vinject4 fb_amp4 fb_div4 dc {inject4} ac 0

* outputs held at target
vout1 out1 0 1.0
vout2 out2 0 1.2
vout3 out3 0 1.5
vout4 out4 0 2.5

.control
set wr_singlescale
set wr_vecnames
let logic_high = @vsel1[dc]
set vlogic = "$&logic_high"

* amplifier response of each channel in phase C, from the divider's side of the injection
* The divider's 100 kohm and the input capacitance add a pole that the loop sees too.
foreach channel 1 2 3 4
  foreach other 1 2 3 4
    alter vsel$other dc = 0
    alter von$other dc = 0
  end
  alter vsel$channel dc = $vlogic
  alter von$channel dc = $vlogic
  alter vinject$channel acmag = 1
  op
  wrdata bias_$channel v(xcore.eao) i(vout$channel)
  destroy all
  ac dec 20 1k 100meg
  let gain = mag(v(xcore.eao))
  let phase = cph(v(xcore.eao))
  wrdata response_$channel gain phase
  destroy all
  alter vinject$channel acmag = 0
end

* EAO preset level in phase B of channel 1
foreach other 1 2 3 4
  alter vsel$other dc = 0
  alter von$other dc = 0
end
alter vsel1 dc = $vlogic
alter vequ dc = $vlogic
op
wrdata preset v(xcore.eao)
destroy all

* EAO slewing after a 10 mV step of channel 1's feedback, down and back
alter vequ dc = 0
alter von1 dc = $vlogic
tran 1n 2.5u
wrdata slew v(xcore.eao)
.endc
.end
