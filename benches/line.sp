modrail line regulation, one channel held in phase C at 1 mA
.option rshunt=1e9
.include spice/modrail.spice
.include benches/include/held_channel.spice
.param iload=1m

* supply swept below, reference from the SoC
vsupply vdd 0 {vdd}
vsupplyd vddd 0 {vddd}
vreference vref_src 0 1.2
rreference vref_src vref 1k

xanalog vdd vddd 0 vref out1 out2 out3 out4 sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive bias_ok 0 modrail_analog

.control
compose target_v values 1.0 1.2 1.5 2.5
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
  dc vsupply 3.0 3.6 0.05

  * shift over the sweep, and each end against the channel target
  let output = v(out$channel)
  let last = length(output) - 1
  let target = target_v[$channel - 1]
  let shift_mv = 1e3 * (vecmax(output) - vecmin(output))
  let output_3v0 = output[0]
  let output_3v6 = output[last]
  let error_3v0 = 100 * (output_3v0 - target) / target
  let error_3v6 = 100 * (output_3v6 - target) / target
  echo "shift_mv = $&shift_mv"
  echo "output_3v0_v = $&output_3v0"
  echo "output_3v6_v = $&output_3v6"
  echo "band_error_pct = $&error_3v0"
  echo "band_error_pct = $&error_3v6"
end

* report the CPU time of the analyses
rusage time
.endc
.end
