* Shared controls of the level shifters
.subckt shift_control VDDD VDD VSS FORCE FORCEB ABSENT

* VDDD detector
* ABS is high while VDDD is below the NMOS threshold. The pull-up stack of eight
* 0.3u/10u draws 0.2 to 0.55 uA while VDDD is up, the only static current of
* the block. No device is longer than 10 um: at 20 um and more the kit's PSP model
* drove the floating nodes of the stack to -13 V while VDD ramped.
* The PRESENT feedback then snaps ABS to VDD, and the gate capacitor lifts it
* while VDD ramps.
xmsense ABS VDDD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmweak1 WEAK1 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmweak2 WEAK2 VSS WEAK1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmweak3 WEAK3 VSS WEAK2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmweak4 WEAK4 VSS WEAK3 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmweak5 WEAK5 VSS WEAK4 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmweak6 WEAK6 VSS WEAK5 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmweak7 WEAK7 VSS WEAK6 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmweak8 ABS VSS WEAK7 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3u/10u: enough to beat leakage, and xmsense still wins at ss, -40 C, VDD 3.6 V
* and VDDD 1.08 V. One device, not a stack: the node between two hold devices
* floated when PRESENT rose and was lifted 0.4 V above VDD through their gates.
xmhold ABS PRESENT VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpresp PRESENT ABS VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpresn PRESENT ABS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 4u/4u gate: about 70 fF to VDD, several times the gates on ABS
xmpreset VDD ABS VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ABSENT line to the ten shifters
* Inverter of PRESENT: ten 2u/0.45u force gates and about 100 fF of wire, a few ns
xmabp ABSENT PRESENT VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmabn ABSENT PRESENT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FORCE complement for the NAND stages of the ten shifters
* 4u/2u: twenty 2u/0.45u gates and about 100 fF of wire within a few ns
xmfp FORCEB FORCE VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfn FORCEB FORCE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends shift_control
