* Error amplifier line regulation with a pass stage stand-in

.param ch=1 iload=1m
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

* channel select held in phase C, equaliser open
rsel1h SEL1 VDD {ch==1 ? 1k : 1e12}
rsel1l SEL1 0 {ch==1 ? 1e12 : 1k}
rsel1bh SEL1B VDD {ch==1 ? 1e12 : 1k}
rsel1bl SEL1B 0 {ch==1 ? 1k : 1e12}
rsel2h SEL2 VDD {ch==2 ? 1k : 1e12}
rsel2l SEL2 0 {ch==2 ? 1e12 : 1k}
rsel2bh SEL2B VDD {ch==2 ? 1e12 : 1k}
rsel2bl SEL2B 0 {ch==2 ? 1k : 1e12}
rsel3h SEL3 VDD {ch==3 ? 1k : 1e12}
rsel3l SEL3 0 {ch==3 ? 1e12 : 1k}
rsel3bh SEL3B VDD {ch==3 ? 1e12 : 1k}
rsel3bl SEL3B 0 {ch==3 ? 1k : 1e12}
rsel4h SEL4 VDD {ch==4 ? 1k : 1e12}
rsel4l SEL4 0 {ch==4 ? 1e12 : 1k}
rsel4bh SEL4B VDD {ch==4 ? 1e12 : 1k}
rsel4bl SEL4B 0 {ch==4 ? 1k : 1e12}
req EQ 0 1k
reqb EQB VDD 1k

xerramp VDDA 0 R1 R2 R3 R4 F1 F2 F3 F4 R1 R2 R3 R4 0 0 0 0
+ SEL1 SEL2 SEL3 SEL4
+ SEL1 SEL1B SEL2 SEL2B SEL3 SEL3B SEL4 SEL4B EQ EQB EAO IBP IBN erramp

* feedback of the channel under test, idle taps elsewhere
rpick1 FB F1 {ch==1 ? 1 : 1e12}
rpick2 FB F2 {ch==2 ? 1 : 1e12}
rpick3 FB F3 {ch==3 ? 1 : 1e12}
rpick4 FB F4 {ch==4 ? 1 : 1e12}
ridle1 T1 F1 {ch==1 ? 1e12 : 100k}
ridle2 T2 F2 {ch==2 ? 1e12 : 100k}
ridle3 T3 F3 {ch==3 ? 1e12 : 100k}
ridle4 T4 F4 {ch==4 ? 1e12 : 100k}

* pass stage stand-in: 30 uA follower, pass device, CMOS output switch
* The follower gate is taken as 0.2 pF with no bootstrap.
ifollow VDD PG 30u
xfollow 0 EAO PG PG sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
cgate EAO 0 0.15p
xpass VP PG VDD VDD sg13_hv_pmos w=2000u l=0.5u ng=40 as=395p ad=380p ps=2116u pd=2015u
xswp OUT 0 VP VDD sg13_hv_pmos w=500u l=0.5u ng=10 as=110p ad=95p ps=604.4u pd=503.8u
xswn OUT VDD VP 0 sg13_hv_nmos w=100u l=0.5u ng=4 as=26.5p ad=19p ps=152.1u pd=101.5u

* off-chip hold capacitor and load
cout OUT CESR 1u
resr CESR 0 0.2
iout OUT 0 {iload}

* feedback divider
xrtop OUT FB 0 rppd w=1u l=769u b=0
xrbot FB 0 0 rppd w=1u l=769u b=0

.control
set num_threads=1
foreach chan 1 2 3 4
  alterparam ch = $chan
  reset
  dc vsupply 3.0 3.6 0.01
  let target = 2*v(T$chan)
  let error = (v(OUT) - target)*1000
  let iq = i(vsense)*1e6
  let shift_mv = (vecmax(v(OUT)) - vecmin(v(OUT)))*1000
  let error_lo_mv = error[0]
  let error_hi_mv = error[length(error)-1]
  let iq_lo = iq[0]
  let iq_hi = iq[length(iq)-1]
  echo "channel $chan, iload 1m, VDD 3.0 to 3.6 V"
  echo "shift_mv = $&shift_mv"
  echo "error_3v0_mv = $&error_lo_mv"
  echo "error_3v6_mv = $&error_hi_mv"
  echo "erramp_iq_3v0_ua = $&iq_lo"
  echo "erramp_iq_3v6_ua = $&iq_hi"
  destroy all
end
.endc
.end
