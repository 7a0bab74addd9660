* modrail loop gain, one channel held in phase C
.option rshunt=1e9
.include spice/bias.spice
.include spice/refbuf.spice
.include spice/taps.spice
.include spice/erramp.spice
.include spice/pass_stage.spice
.include spice/divider.spice
.include spice/levelshift.spice
.include spice/shift_control.spice
.include spice/modrail.spice
.include benches/include/held_channel.spice
.param iload=1m

* supplies and reference
vsupply vdd 0 {vdd}
vsupplyd vddd 0 {vddd}
vreference vref_src 0 1.2
rreference vref_src vref 1k

xcore vdd vdd vdd vdd vdd vddd vddd 0 vref out1 out2 out3 out4 fb_amp1 fb_amp2 fb_amp3 fb_amp4 pre1 pre2 pre3 pre4 pregnd1 pregnd2 pregnd3 pregnd4
+ sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive bias_ok 0 modrail_core

* start of the operating point search in the bias core's running state
* The search from the default start is sensitive to small changes of the circuit: with the
* 4u/1u VP preset switches it failed for channel 4 at typ (extracted erramp), and the 10 us
* transient that ngspice falls back on left a state with the loop gain below unity at DC.
* VGN 0.65 V and VGP 0.92 V below VDD are read from a converged run at typ; a nodeset only
* starts the search, and channels 1 to 3 there gave the same margins with it as without.
.nodeset v(xcore.xbias.vgn)=0.65 v(xcore.xbias.vgp)={vdd-0.92}
* The shared VDDD detector of the level shifters starts in its VDDD-present state, since
* the search from zero stopped at its ABS node at slow_cold, 10 uA.
.nodeset v(xcore.xshiftctl.abs)=0 v(xcore.xshiftctl.present)={vdd} v(xcore.absent)=0

* dividers, with a series voltage source and a shunt current source at each break
* Voltage injection alone reads T + Zdiv/Zamp: above a few MHz the gate capacitance behind
* the amplifier input loads the 100 kohm divider and the read gain rose again to +8 dB.
* One run with each source gives the loop gain free of that loading (Middlebrook's general
* method in Tian's form): T = (Tv Ti - 1) / (Tv + Ti + 2).
xdiv1 out1 fb_div1 pre1 pregnd1 0 divider
xdiv2 out2 fb_div2 pre2 pregnd2 0 divider
xdiv3 out3 fb_div3 pre3 pregnd3 0 divider
xdiv4 out4 fb_div4 pre4 pregnd4 0 divider
vinject1 fb_amp1 fb_div1 dc 0 ac 0
vinject2 fb_amp2 fb_div2 dc 0 ac 0
vinject3 fb_amp3 fb_div3 dc 0 ac 0
vinject4 fb_amp4 fb_div4 dc 0 ac 0
iinject1 0 fb_div1 dc 0 ac 0
iinject2 0 fb_div2 dc 0 ac 0
iinject3 0 fb_div3 dc 0 ac 0
iinject4 0 fb_div4 dc 0 ac 0

* hold capacitors and loads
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
let logic_high = @vsel1[dc]
set vlogic = "$&logic_high"
foreach channel 1 2 3 4
  foreach other 1 2 3 4
    alter vsel$other dc = 0
    alter von$other dc = 0
    alter vloadon$other dc = 0
  end
  alter vsel$channel dc = $vlogic
  alter von$channel dc = $vlogic
  alter vloadon$channel dc = 1
  * Tv: voltage ratio across the series source
  alter vinject$channel acmag = 1
  ac dec 20 1m 1g
  let tv = -v(fb_div$channel) / v(fb_amp$channel)
  let amplifier_gain = v(xcore.eao) / v(fb_amp$channel)
  set vplot = "$curplot"
  alter vinject$channel acmag = 0
  * Ti: current into the divider side over current into the amplifier side
  alter iinject$channel acmag = 1
  ac dec 20 1m 1g
  let ti = (1 + i(vinject$channel)) / (-i(vinject$channel))
  let tv = {$vplot}.tv
  let amplifier_gain = {$vplot}.amplifier_gain
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  wrdata loop_$channel loop_gain amplifier_gain
  alter iinject$channel acmag = 0
end

* report the CPU time of the analyses
rusage time
.endc
.end
