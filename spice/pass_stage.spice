* Pass stage
.subckt pass_stage VDD VSS EAO OUT1 OUT2 OUT3 OUT4 SEL1 SEL1B SEL2 SEL2B SEL3 SEL3B SEL4 SEL4B
+ ON1 ON1B ON2 ON2B ON3 ON3B ON4 ON4B DRIVE DRIVEB IB

* bias mirror
* 2u/2u fingers: one finger carries 2.5 uA at 0.2 V overdrive, long for matching
xmbias IB IB VDD VDD sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 12 fingers: 30 uA follower bias, keeps the PG pole above 10 MHz
xmpull PG IB VDD VDD sg13_hv_pmos w=24u l=2u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
xmnfeed NB IB VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnbias NB NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate buffer
* 60u/0.5u with its own well: near weak inversion for gm, and EAO sits 0.7 V below PG
xmfollow FD EAO PG PG sg13_hv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
xmdrive FD DRIVE FS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* 32 fingers: the follower sinks at most 80 uA, so the limiter can always lift PG
xmsink FS NB VSS VSS sg13_hv_nmos w=64u l=2u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u

* park
* 20u: PG returns to VDD within 3 ns at the end of a slot
xmpark PG DRIVE VDD VDD sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* pass device
* 2000u/0.5u: 350 mV headroom at 5 mA, ss 3.0 V 105 C
xmpass VP PG VDD VDD sg13_hv_pmos w=2000u l=0.5u ng=200 as=383p ad=380p ps=2097u pd=2076u

* VP preset
* VP is pulled to ground in phase A and then joined to the incoming output through a
* weak switch in phase B, so it sits a little above that output when the output switch
* closes. A VP left floating climbs towards VDD in phase B and dumps its charge into
* the output. A VP held at ground pulls a current spike out of the output through its
* ESR at the bottom of its sag.
* 1u/2u: about 15 kohm, VP falls within 60 ns of the break
xmvpdis VP DRIVEB VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 4u/1u CMOS: a quarter of 1u/1u, about 1.3 to 2.5 kohm. In slot_kick at typ and every crossing the preset current
* of phase B left VP 24 to 174 mV above the output, under the 0.2 V aim; 1u/1u left up to
* 0.47 V at ff, 3.0 V, 105 C and put 0.89 pC into the output.
* The selected output reaches VP only while DRIVE is high. In the hold and in reset SEL1
* stays high with DRIVE low, and the discharge device would otherwise sink about 80 uA
* from OUT1.
xmvpn1 OUT1 SEL1 VPS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmvpp1 OUT1 SEL1B VPS VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmvpn2 OUT2 SEL2 VPS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmvpp2 OUT2 SEL2B VPS VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmvpn3 OUT3 SEL3 VPS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmvpp3 OUT3 SEL3B VPS VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmvpn4 OUT4 SEL4 VPS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmvpp4 OUT4 SEL4B VPS VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 8u/1u CMOS: about half the resistance of the selected preset switch in series with it
xmvpgn VPS DRIVE VP VSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmvpgp VPS DRIVEB VP VDD sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* current limit
* The sense device copies the pass current at 1/1000. Above 10 uA the excess is
* mirrored tenfold into PG, which overrides the follower's 80 uA sink.
xmsense SX PG VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsxdiode SX SX VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsxmirror SY SX VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4 fingers: 10 uA threshold, about 13 mA of pass current at every corner
xmthresh SY IB VDD VDD sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmsydiode SY SY VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlimit PG SY VDD VDD sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* output switches
* 500u PMOS: under 30 ohm on the 2.5 V channel at ss 3.0 V 105 C, where the NMOS is off
* 200u NMOS: carries the 1.0 V and 1.2 V channels, where the PMOS is weak
xmsp1 OUT1 ON1B VP VDD sg13_hv_pmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
xmsn1 OUT1 ON1 VP VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
xmsp2 OUT2 ON2B VP VDD sg13_hv_pmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
xmsn2 OUT2 ON2 VP VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
xmsp3 OUT3 ON3B VP VDD sg13_hv_pmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
xmsn3 OUT3 ON3 VP VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
xmsp4 OUT4 ON4B VP VDD sg13_hv_pmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
xmsn4 OUT4 ON4 VP VSS sg13_hv_nmos w=200u l=0.45u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* estimated wire loads
xcw_pg PG VSS cparasitic c=50f
xcw_eao EAO VSS cparasitic c=20f
xcw_vp VP VSS cparasitic c=200f
xcw_drive DRIVE VSS cparasitic c=30f

.ends pass_stage
