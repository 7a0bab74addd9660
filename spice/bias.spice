* Constant-gm bias
.subckt bias VDD VDDD VSS IB_REF IB_EAP IB_EAN IB_BUF BIAS_OK

* beta-multiplier core, 2.5 uA a branch
* 20u/4u: moderate inversion at 2.5 uA, 0.8 mV sigma of threshold
xm1 VGN VGN VSS VSS sg13_hv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 80u/4u: four fingers of xm1, K = 4
xm2 VGP VGN NR VSS sg13_hv_nmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u
* 10u/4u: long channel for the line rejection of the 1:1 mirror
xm3 VGP VGP VDD VDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4 VGN VGP VDD VDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 1u/100u rppd: 64 mV across it at 2.5 uA
xr1 NR VSS VSS rppd w=1u l=100u b=0

* start-up
* The core has a stable zero-current state at typ and slow_cold, so xs3 pulls
* VGP down until xs2 sees the core current on VGN and turns it off again.
* six 0.3u/10u in series, the W/L of 0.5u/100u: 0.3 to 0.72 uA of pull-up, less than
* xs2 sinks at any corner. No device is longer than 10 um (see the level shifter).
xs1_1 S1 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1_2 S2 VSS S1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1_3 S3 VSS S2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1_4 S4 VSS S3 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1_5 S5 VSS S4 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1_6 S VSS S5 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 20u/4u: copy of xm1, sinks 2.5 uA once the core runs
xs2 S VGN VSS VSS sg13_hv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 1u/2u: tens of microamperes of kick, off below 20 mV on S
xs3 VGP S VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 5 uA outputs
* 40u/4u: two fingers of xm1
xo1 IB_REF VGN VSS VSS sg13_hv_nmos w=40u l=4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xo2 IB_EAP VGN VSS VSS sg13_hv_nmos w=40u l=4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xo3 IB_EAN VGN VSS VSS sg13_hv_nmos w=40u l=4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xo4 IB_BUF VGN VSS VSS sg13_hv_nmos w=40u l=4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* supply divider, 21 units of 148 kohm
* D sits at 7/21 of VDD, or 7/20 while xhy shorts the top unit.
xrd1 VDD H1 VSS rhigh w=0.5u l=50u b=0
xrd2 H1 D VSS rhigh w=0.5u l=50u b=12
xrd3 D VSS VSS rhigh w=0.5u l=50u b=6
* 1u/1u: well under 148 kohm when on, 75 to 110 mV of hysteresis
xhy H1 X VDD VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* supply comparator
* xmd trips when D exceeds its gate-source voltage plus the drop on xr3.
* The drop follows the core current, which rises with temperature, and so
* offsets the falling threshold of xmd. The trip point stays within 2.5 to
* 2.8 V over the corners.
* 10u/4u: copy of xm3, 2.5 uA
xpd X VGP VDD VDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmd X D NS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 1u/270u rppd: 0.17 V at 2.5 uA, same material as xr1
xr3 NS VSS VSS rppd w=1u l=270u b=0
* 0.5u/10u: X rests near 0.2 V when tripped, so a weak NMOS keeps the inverter quiet
xi1p GA X VDD VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1n GA X VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* open-drain flag to VDDD
* The sink conducts only with VDD above the trip point and the core running,
* and the pull-up holds BIAS_OK low whenever VDD is absent.
xka N GA NK VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 20u/4u: copy of xm1, 2.5 uA against at most 0.25 uA of pull-up
xkb NK VGN VSS VSS sg13_hv_nmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* two 0.5u/10u in series: 49 to 190 nA from VDDD at the corners and crossings
xpu1 N VSS NP VDDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpu2 NP VSS VDDD VDDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp BIAS_OK N VDDD VDDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn BIAS_OK N VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire load
xcw1 IB_REF VSS cparasitic c=50f
xcw2 IB_EAP VSS cparasitic c=50f
xcw3 IB_EAN VSS cparasitic c=50f
xcw4 IB_BUF VSS cparasitic c=50f
xcw5 BIAS_OK VSS cparasitic c=30f
.ends bias
