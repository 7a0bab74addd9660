* Reference buffer
.subckt refbuf VDD VSS VREF FB TOP IB

* bias mirror, 5 uA into the diode
xib IB IB VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 20u/2u: two units of xib, 10 uA tail
xt S1 IB VDD VDD sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* input pair, VREF on the output side
* 80u/1.5u: 120 um2 a side, 0.6 mV sigma of offset
xpa A FB S1 S1 sg13_hv_pmos w=80u l=1.5u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
xpb O1 VREF S1 S1 sg13_hv_pmos w=80u l=1.5u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u

* load mirror
* 10u/10u: strong inversion and 100 um2, 0.4 mV of offset referred to the input
xna A A VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnb O1 A VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* output stage, 10 uA of its 20 uA feeds the tap string
* 20u/10u: current density of the load mirror, so no systematic offset
xn2 TOP O1 VSS VSS sg13_hv_nmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* 40u/2u: four units of xib, 20 uA
xpo TOP IB VDD VDD sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Miller compensation
* 8 pF: 1.4 MHz crossover with 85 uS of input gm
* 1u/75u rppd: about 19 kohm against 1/gm2 of 17 kohm, so the zero sits in
* the left half plane near 7 MHz and cancels part of the output pole
xrz O1 NZ VSS rppd w=1u l=75u b=0
xcc NZ TOP cap_cmim w=73u l=73u

* estimated wire load
xcw1 TOP VSS cparasitic c=30f
xcw2 FB VSS cparasitic c=20f
xcw3 VREF VSS cparasitic c=30f
.ends refbuf
