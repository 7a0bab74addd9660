* Missing-clock detector
.subckt clock_detector VDD VDDD VSS CLK FLAG STOP

* VGS over R reference
* I = VGS(xm1) / R, about 0.45 uA. VGS falls with temperature as the rhigh falls,
* and the timers below trip at a NOR threshold, so the timeout spreads
* less than R alone.
* 2u/4u: long channel for the match of the mirror copies below
xmp1 P P VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 D P VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1u/2u: weak inversion at 0.45 uA, gm times R about 20, and a small gate on G
xm1 D G VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2u/1u follower: only passes the reference current
xm2 P D G VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ten 0.5u/50u rhigh, 1.48 Mohm at typ
xr1 G R1 VSS rhigh w=0.5u l=50u b=0
xr2 R1 R2 VSS rhigh w=0.5u l=50u b=0
xr3 R2 R3 VSS rhigh w=0.5u l=50u b=0
xr4 R3 R4 VSS rhigh w=0.5u l=50u b=0
xr5 R4 R5 VSS rhigh w=0.5u l=50u b=0
xr6 R5 R6 VSS rhigh w=0.5u l=50u b=0
xr7 R6 R7 VSS rhigh w=0.5u l=50u b=0
xr8 R7 R8 VSS rhigh w=0.5u l=50u b=0
xr9 R8 R9 VSS rhigh w=0.5u l=50u b=0
xr10 R9 VSS VSS rhigh w=0.5u l=50u b=0
* 0.3 pF on D: dominant pole of the reference loop
* The loop crosses over at gm(xm1) over this capacitance, which has to stay well
* below the pole that the follower xm2 makes with the gates on G. With 50 fF here
* the reference ran a relaxation oscillation after a VDD ramp.
xcd D VSS cap_cmim w=14u l=14u

* start-up
* The weak stack lifts S until xs2 sees the reference current on G, and xs3
* pulls P down while S is high. xs3 is weak on purpose: a 1u/2u pulled P to
* 0.19 V at slow_cold, where xm2 had no drain voltage left and the reference
* stayed off with the start-up on.
xs1_1 S1 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1_2 S2 VSS S1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1_3 S3 VSS S2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1_4 S4 VSS S3 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1_5 S5 VSS S4 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1_6 S6 VSS S5 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1_7 S7 VSS S6 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1_8 S VSS S7 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 2u/1u: four times the W/L of xm1, sinks about 1.8 uA against at most 0.55 uA of pull-up
xs2 S G VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3 P S VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clock input, inverted on VDDD
* A VDDD inverter gives the complement with clean edges and no static current. A
* VDD-level inverter against the 0.45 uA reference rose slowly after every falling
* clock edge, which cost the frame runs time points. Without VDDD the complement
* stays low and both timers run, so the flag still rises.
xckp CKB CLK VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xckn CKB CLK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* timers
* T1 ramps while CLK is low and T2 while CLK is high, each from the
* reference current, and each is emptied in the other half of the clock.
xmt1 T1 P VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4u: empties T1 from VDD within tens of ns with 1.08 V on its gate
xmd1 T1 CLK VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt2 T2 P VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4u: as xmd1
xmd2 T2 CKB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 9u x 9u cmim, about 0.12 pF: 0.5 us to the NOR threshold at typ
xct1 T1 VSS cap_cmim w=9u l=9u
xct2 T2 VSS cap_cmim w=9u l=9u

* timeout NOR
* Long channels limit the current while a timer ramps through the threshold.
xnp1 NA T1 VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnp2 NX T2 NA VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnn1 NX T1 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnn2 NX T2 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* release delay
* HOLD rises at once on a timeout but falls only through the reference current,
* so the flag stays high for at least the delay after the clock returns and
* STOP has time to clear the sequencer before the force lets go.
xhp HOLD NX VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhn HOLD NX NH VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u/2u: copy of xm1
xhs NH G VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 6u x 6u cmim, about 55 fF: 0.3 us from VDD to the inverter threshold
xch HOLD VSS cap_cmim w=6u l=6u

* flag driver
* Tapered to drive ten FORCE inputs and 0.2 pF of wire within a few ns.
xfbp RUN HOLD VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfbn RUN HOLD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xffp FLAG RUN VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xffn FLAG RUN VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* open-drain stop to VDDD
* N is held low only while VDD is up and RUN is high, so STOP is high whenever
* VDD is absent or the clock is missing.
xsk N RUN VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* two 0.5u/10u in series as for BIAS_OK: 49 to 190 nA from VDDD
xpu1 N VSS NP VDDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpu2 NP VSS VDDD VDDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* small first inverter to keep N light, so the weak pull-up lifts it quickly
xi1p NB N VDDD VDDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1n NB N VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p STOP NB VDDD VDDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2n STOP NB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
xcw_ckb CKB VSS cparasitic c=5f
xcw_n N VSS cparasitic c=5f
xcw_flag FLAG VSS cparasitic c=20f
xcw_stop STOP VSS cparasitic c=10f
.ends clock_detector
