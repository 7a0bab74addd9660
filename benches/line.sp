modrail line regulation, one channel held in phase C at 1 mA
.include spice/modrail.spice

* supply swept below, reference from the SoC
vsupply vdd 0 {vdd}
vsupplyd vddd 0 {vddd}
vreference vref_src 0 1.2
rreference vref_src vref 1k

* controls at VDDD level, channel 1 in phase C until the loop below moves on
vsel1 sel1_src 0 {vddd}
vsel2 sel2_src 0 0
vsel3 sel3_src 0 0
vsel4 sel4_src 0 0
von1 on1_src 0 {vddd}
von2 on2_src 0 0
von3 on3_src 0 0
von4 on4_src 0 0
vequ equ_src 0 0
vdrive drive_src 0 {vddd}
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

xanalog vdd vddd 0 vref out1 out2 out3 out4 sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive bias_ok modrail_analog

* 1 mA loads, on the served channel only
vloadon1 loadon1 0 1
vloadon2 loadon2 0 0
vloadon3 loadon3 0 0
vloadon4 loadon4 0 0
bload1 out1 0 i = 1m * v(loadon1)
bload2 out2 0 i = 1m * v(loadon2)
bload3 out3 0 i = 1m * v(loadon3)
bload4 out4 0 i = 1m * v(loadon4)

.control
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
  let output = v(out$channel)
  let shift_mv = 1e3 * (vecmax(output) - vecmin(output))
  let output_low = output[0]
  echo "shift_mv = $&shift_mv"
  echo "output_at_3v0 = $&output_low"
end
.endc
.end
