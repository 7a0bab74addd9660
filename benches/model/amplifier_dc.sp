modrail model, amplifier and pass stage with the outputs held at target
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

* dividers, with a series source that offsets each feedback input
xdiv1 out1 fb_div1 pre1 pregnd1 0 divider
xdiv2 out2 fb_div2 pre2 pregnd2 0 divider
xdiv3 out3 fb_div3 pre3 pregnd3 0 divider
xdiv4 out4 fb_div4 pre4 pregnd4 0 divider
vinject1 fb_amp1 fb_div1 dc 0 ac 0
vinject2 fb_amp2 fb_div2 dc 0 ac 0
vinject3 fb_amp3 fb_div3 dc 0 ac 0
vinject4 fb_amp4 fb_div4 dc 0 ac 0

* outputs held at target
vout1 out1 0 1.0
vout2 out2 0 1.2
vout3 out3 0 1.5
vout4 out4 0 2.5

* divider alone, and with its precharge half grounded as while EQ is high
vdivider divider_top 0 1
xdivider divider_top divider_fb divider_pre divider_pregnd 0 divider
vprecharge precharge_top 0 1
xprecharge precharge_top precharge_fb precharge_pre 0 0 divider

.control
set wr_singlescale
set wr_vecnames
let logic_high = @vsel1[dc]
set vlogic = "$&logic_high"

* taps, divider ratios and divider currents
op
wrdata operating v(xcore.t050) v(xcore.t060) v(xcore.t075) v(xcore.t125) v(fb_div1) v(fb_div2) v(fb_div3) v(fb_div4)
+ i(vdivider) i(vprecharge)

* centre each channel's sweep where its feedback meets its tap
let low1 = v(xcore.t050) - v(fb_div1) - 30m
let low2 = v(xcore.t060) - v(fb_div2) - 30m
let low3 = v(xcore.t075) - v(fb_div3) - 30m
let low4 = v(xcore.t125) - v(fb_div4) - 30m
set lows = ( $&low1 $&low2 $&low3 $&low4 )
let high1 = low1 + 60m
let high2 = low2 + 60m
let high3 = low3 + 60m
let high4 = low4 + 60m
set highs = ( $&high1 $&high2 $&high3 $&high4 )
destroy all

* sweep each channel's feedback offset in phase C, finely enough for the linear range
foreach channel 1 2 3 4
  foreach other 1 2 3 4
    alter vsel$other dc = 0
    alter von$other dc = 0
  end
  alter vsel$channel dc = $vlogic
  alter von$channel dc = $vlogic
  dc vinject$channel $lows[$channel] $highs[$channel] 0.05m
  wrdata sweep_$channel v(xcore.eao) i(vout$channel) v(xcore.xpass.vp) v(xcore.xpass.pg) v(fb_amp$channel)
+ v(out$channel)
  destroy all
end

* sweep channel 1 again with its output at 0.2 V, as in a charge-up from zero
* The offset brings the feedback input back to the tap, so the amplifier stays in its range.
foreach other 2 3 4
  alter vsel$other dc = 0
  alter von$other dc = 0
end
alter vsel1 dc = $vlogic
alter von1 dc = $vlogic
alter vout1 dc = 0.2
dc vinject1 0.37 0.43 0.05m
wrdata charge_1 v(xcore.eao) i(vout1) v(xcore.xpass.vp) v(xcore.xpass.pg) v(fb_amp1) v(out1)
.endc
.end
