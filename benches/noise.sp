modrail output noise, one channel held in phase C at 1 mA
.option rshunt=1e9
.include spice/modrail.spice
.include benches/include/held_channel.spice
.param iload=1m

* supplies and a quiet reference from the SoC
vsupply vdd 0 {vdd}
vsupplyd vddd 0 {vddd}
vreference vref_src 0 1.2 ac 0
rreference vref_src vref 1k

xanalog vdd vddd 0 vref out1 out2 out3 out4 sel1 sel2 sel3 sel4 on1 on2 on3 on4 equ drive bias_ok 0 modrail_analog

* hold capacitors
chold1 out1 esr1 1u
resr1 esr1 0 0.2
chold2 out2 esr2 1u
resr2 esr2 0 0.2
chold3 out3 esr3 1u
resr3 esr3 0 0.2
chold4 out4 esr4 1u
resr4 esr4 0 0.2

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

  * Integrate the output noise over 10 Hz to 100 kHz and 10 Hz to 1 MHz
  * The integrated plot is the current one after each analysis.
  noise v(out$channel) vreference dec 20 10 100k
  let rms_100k_uv = 1e6 * onoise_total
  echo "noise_100k_uv = $&rms_100k_uv"
  noise v(out$channel) vreference dec 20 10 1meg
  let rms_1m_uv = 1e6 * onoise_total
  echo "noise_1m_uv = $&rms_1m_uv"
  destroy all
end

* report the CPU time of the analyses
rusage time
.endc
.end
