* Error amplifier recovery after the EAO clamp

.param clamp=1 iload=1m
.option reltol=1e-4 method=gear

* supplies and bias
vsupply VDD 0 {vdd}
vsense VDD VDDA 0
ibiasp IBP 0 5u
ibiasn IBN 0 5u

* reference taps behind the tap string resistance
vtap1 T1 0 0.5
vtap2 T2 0 0.6
vtap3 T3 0 0.75
vtap4 T4 0 1.25
rtap1 T1 R1 30k
rtap2 T2 R2 30k
rtap3 T3 R3 30k
rtap4 T4 R4 30k
ridle2 T2 F2 100k
ridle3 T3 F3 100k
ridle4 T4 F4 100k

* conduct to 100 ns, then a slot of channel 1: break 125 ns, equalise 125 ns, conduct to the end
vsel S1 0 pwl(0 {vdd} 100n {vdd} 102n 0 225n 0 227n {vdd})
vselb S1B 0 pwl(0 0 100n 0 102n {vdd} 225n {vdd} 227n 0)
veq SEQ 0 pwl(0 0 225n 0 227n {vdd} 350n {vdd} 352n 0)
veqb SEQB 0 pwl(0 {vdd} 225n {vdd} 227n 0 350n 0 352n {vdd})
vdrive SDR 0 pwl(0 {vdd} 100n {vdd} 102n 0 350n 0 352n {vdd})
vdriveb SDRB 0 pwl(0 0 100n 0 102n {vdd} 350n {vdd} 352n 0)
rsel S1 SEL1 1k
rselb S1B SEL1B 1k
req SEQ EQ 1k
reqb SEQB EQB 1k
rdrive SDR DRIVE 1k
rdriveb SDRB DRIVEB 1k
rlow OFF 0 1k
rhigh OFFB VDD 1k

xerramp VDDA 0 R1 R2 R3 R4 F1 F2 F3 F4 R1 R2 R3 R4 0 0 0 0
+ SEL1 OFF OFF OFF
+ SEL1 SEL1B OFF OFFB OFF OFFB OFF OFFB EQ EQB EAO IBP IBN erramp

* pass stage stand-in: follower cut off and PG parked outside phase C
* The follower gate is taken as 0.2 pF with no bootstrap.
ifollow VDD PG 30u
xfollow FD EAO PG PG sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xfcut FD DRIVE 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
cgate EAO 0 0.15p
xpark PG DRIVE VDD VDD sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xpass VP PG VDD VDD sg13_hv_pmos w=2000u l=0.5u ng=40 as=395p ad=380p ps=2116u pd=2015u
xswp OUT DRIVEB VP VDD sg13_hv_pmos w=500u l=0.5u ng=10 as=110p ad=95p ps=604.4u pd=503.8u
xswn OUT DRIVE VP 0 sg13_hv_nmos w=100u l=0.5u ng=4 as=26.5p ad=19p ps=152.1u pd=101.5u
cvp VP 0 0.2p

* EAO clamp, 2u/0.45u PMOS, or held open
rclampon CLG DRIVE {clamp==1 ? 1 : 1e12}
rclampoff CLG VDD {clamp==1 ? 1e12 : 1}
xclamp EAO CLG VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* hold capacitor and load
* An extra 24 times the load during the break pulls the output 6 mV low, as the other three slots would.
cout OUT CESR 1u
resr CESR 0 0.2
iout OUT 0 {iload}
isag OUT 0 pwl(0 0 100n 0 101n {24*iload} 350n {24*iload} 351n 0)
xrtop OUT F1 0 rppd w=1u l=769u b=0
xrbot F1 0 0 rppd w=1u l=769u b=0

.control
set num_threads=1
foreach mode 1 0
 foreach load 1m 10u
  alterparam clamp = $mode
  alterparam iload = $load
  reset
  tran 1n 2.1u
  let ipass = -i(vsense)
  meas tran eao_end find v(EAO) at=2.09u
  let level = eao_end + 0.1
  meas tran t_settle when v(EAO)=level fall=last
  let eao_recovery_ns = (t_settle - 350n)*1e9
  if eao_recovery_ns < 0
    let eao_recovery_ns = 0
  end
  meas tran eao_at_400ns find v(EAO) at=400n
  meas tran out_end find v(OUT) at=2.09u
  let out_end_error_mv = (out_end - 1.0)*1000
  meas tran out_max max v(OUT) from=350n to=2.1u
  if $mode = 1
    echo "EAO clamped to VDD in phases A and B, iload $load"
  else
    echo "EAO free in phase A and preset to VX in phase B, iload $load"
  end
  echo "eao_recovery_ns = $&eao_recovery_ns"
  echo "eao_end_v = $&eao_end"
  echo "out_end_error_mv = $&out_end_error_mv"
  destroy all
 end
end
.endc
.end
