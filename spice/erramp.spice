* Error amplifier
.subckt erramp VDD VSS R1 R2 R3 R4 F1 F2 F3 F4 PRE1 PRE2 PRE3 PRE4 PREGND1 PREGND2 PREGND3 PREGND4 SEL1 SEL2 SEL3 SEL4
+ ON1 ON1B ON2 ON2B ON3 ON3B ON4 ON4B EQ EQB EAO IBP IBN

* reference tap switches
* These close with the output switch. The inputs reach the tap level in phase B from
* the precharge dividers, so the tap only supplies the last few millivolts and the
* reference buffer is not kicked at the slot opening.
* 2u/0.5u: under 2 kohm against a 30 kohm tap, small injection
xsr1n R1 ON1 INR VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsr1p R1 ON1B INR VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsr2n R2 ON2 INR VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsr2p R2 ON2B INR VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsr3n R3 ON3 INR VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsr3p R3 ON3B INR VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsr4n R4 ON4 INR VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsr4p R4 ON4B INR VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* feedback tap switches
* These close with the output switch too, so the equaliser never ties a divider whose
* output is still far from target to a tap (start-up hold).
* 2u/0.5u: same as the reference side
xsf1n F1 ON1 INF VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf1p F1 ON1B INF VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf2n F2 ON2 INF VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf2p F2 ON2B INF VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf3n F3 ON3 INF VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf3p F3 ON3B INF VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf4n F4 ON4 INF VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsf4p F4 ON4B INF VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input precharge
* In phase B the selected precharge divider drives INR, and the equaliser carries it to
* INF. PB joins INR, not INF, because INR recovers through the tap and INF only through
* the 100 kohm feedback divider, so the turn-off charge leaves a cut error, never a pull.
* 2u/0.5u NMOS: PRE is near the tap level while selected and the divider is grounded
xpsel1 PRE1 SEL1 PB VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsel2 PRE2 SEL2 PB VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsel3 PRE3 SEL3 PB VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpsel4 PRE4 SEL4 PB VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xprec PB EQ INR VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Every precharge divider has its own ground switch, because a shared foot would join
* the outputs through their dividers while it floats.
* 10u/0.5u: about 300 ohm, under 2 mV of error at PRE
xpgnd1 PREGND1 EQ VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xpgnd2 PREGND2 EQ VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xpgnd3 PREGND3 EQ VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xpgnd4 PREGND4 EQ VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* equaliser
* 2u/0.5u: settles the two inputs within phase B
xeqn INR EQ INF VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeqp INR EQB INF VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias inputs
* 5u/2u: 5 uA at 0.35 V overdrive, unit of every PMOS source
xbiasp IBP IBP VDD VDD sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xbiasn IBN IBN VDD VDD sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* NMOS bias
* 2.5u/2u feeding a 5u/4u diode: 2.5 uA unit of every NMOS sink
xnbsrc NBIAS IBN VDD VDD sg13_hv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xnbdio NBIAS NBIAS VSS VSS sg13_hv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* NMOS cascode bias
* 2u/4u diode at 2.5 uA: one cascode Vgs plus 0.3 V for the sinks
xcnsrc VCN IBP VDD VDD sg13_hv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcndio VCN VCN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS cascode bias
* 3u/2u diode at 2.5 uA: one cascode Vsg plus 0.35 V for the mirror
xcpdio VCP VCP VDD VDD sg13_hv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcpsnk VCP NBIAS VSS VSS sg13_hv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* output level replica
* 400u/0.5u and 5u/0.5u at 2.5 uA: pass device near 12 uA and its follower at the same
* current density as the real one, so a slot starts with the pass device almost off
xrepa VXM VXM VDD VDD sg13_hv_pmos w=400u l=0.5u ng=16 as=79.5p ad=76p ps=456u pd=406u
xrepb VX VX VXM VXM sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrepn VX NBIAS VSS VSS sg13_hv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* PMOS input pair and tail
* 240u/1u: weak inversion for gm, 1 sigma offset 0.4 mV from 240 um2
* 20u/2u tail: 20 uA, 0.3 V headroom at 1.25 V common mode and 3.0 V
xtailp TAILP IBP VDD VDD sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xinpr XN2 INR TAILP TAILP sg13_hv_pmos w=240u l=1u ng=8 as=54.6p ad=45.6p ps=303.6u pd=243u
xinpf XN1 INF TAILP TAILP sg13_hv_pmos w=240u l=1u ng=8 as=54.6p ad=45.6p ps=303.6u pd=243u

* NMOS input pair and tail
* 40u/1u on a 2.5 uA tail: adds about a fifth of the gm above 1 V common mode
xtailn TAILN NBIAS VSS VSS sg13_hv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xinnr XP2 INR TAILN VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xinnf XP1 INF TAILN VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* folding sinks
* 25u/4u: 12.5 uA at 0.19 V overdrive, low gm against the input pair
xsink1 XN1 NBIAS VSS VSS sg13_hv_nmos w=25u l=4u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
xsink2 XN2 NBIAS VSS VSS sg13_hv_nmos w=25u l=4u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u

* cascodes
* 10u/1u NMOS and 20u/1u PMOS: below 0.15 V saturation at 2.5 uA
xcasn1 Y1 VCN XN1 VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcasn2 EAO VCN XN2 VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcasp1 Y1 VCP XP1 VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcasp2 EAO VCP XP2 VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* top mirror
* 12u/2.5u: 3.75 uA at 0.25 V overdrive, low gm against the input pair
xtop1 XP1 Y1 VDD VDD sg13_hv_pmos w=12u l=2.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xtop2 XP2 Y1 VDD VDD sg13_hv_pmos w=12u l=2.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* gain-setting load
* 0.8 Mohm rhigh then 0.8 Mohm rppd: DC gain near 50 dB, half the rhigh temperature drift,
* and the larger rppd capacitance sits behind the rhigh half, away from EAO
xrloadh EAO VL VSS rhigh w=0.5u l=290u b=0
xrloadp VL VX VSS rppd w=0.5u l=1520u b=0

* output preset
* EAO is tied to VX while EQ is high, so phase C starts at the zero-error level instead of
* decaying from wherever phase A left it. A clamp of EAO to VDD outside this block defeats
* the preset, and then pulls VX up with no more than the 2.5 uA of xrepn.
* 2u/0.5u: EAO settles to VX within phase B, 10 ns time constant
xpren EAO EQ VX VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xprep EAO EQB VX VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends erramp
