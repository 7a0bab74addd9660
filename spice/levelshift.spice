* Level shifter VDDD to VDD
.subckt levelshift VDDD VDD VSS IN OUT OUTB FORCE

* input inverter on VDDD
xminp INB IN VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminn INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch
* 8u pull-downs: at ss -40 C with 1.08 V on the gate they sink about 150 uA,
* several times what the 1u/2u latch PMOS can source
xmdn Q IN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmdnb QB INB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmup Q QB VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmupb QB Q VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* force OUT low while VDDD is absent
xmforce QB ABSENT VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VDDD detector
* ABSENT is high while VDDD is below the NMOS threshold. The pull-up stack of eight
* 0.3u/10u draws 0.2 to 0.55 uA while VDDD is up, which is the only static current of
* the block. No device is longer than 10 um: at 20 um and more the kit's PSP model
* drove the floating nodes of the stack to -13 V while VDD ramped, and one
* mismatch sample of the frame bench stopped there with a time step too small.
* The PRESENT feedback then snaps ABSENT to VDD, and the gate capacitor lifts it
* while VDD ramps.
xmsense ABSENT VDDD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmweak1 WEAK1 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmweak2 WEAK2 VSS WEAK1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmweak3 WEAK3 VSS WEAK2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmweak4 WEAK4 VSS WEAK3 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmweak5 WEAK5 VSS WEAK4 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmweak6 WEAK6 VSS WEAK5 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmweak7 WEAK7 VSS WEAK6 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmweak8 ABSENT VSS WEAK7 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3u/10u: four times the W/L of the 0.3u/40u it replaces, enough to beat
* leakage, and xmsense still wins at ss, -40 C, VDD 3.6 V and VDDD 1.08 V in every
* mismatch sample of levelshift_absent. One device, not a stack: the node between two
* hold devices floated when PRESENT rose, was lifted 0.4 V above VDD through their
* gates, and the startup bench stopped there with a time step too small.
xmhold ABSENT PRESENT VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpresp PRESENT ABSENT VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpresn PRESENT ABSENT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 4u/4u gate: about 70 fF to VDD
xmpreset VDD ABSENT VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* force in the output stage
* FORCE high pulls O1 low and B1 high, so OUT falls and OUTB rises whatever
* the latch holds. The latch is left alone, so a forced shifter draws nothing
* from VDDD while IN holds Q low through the 8u pull-down.
xmfp FORCEB FORCE VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfn FORCEB FORCE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffers
* tapered by 5 to drive 2 pF of switch gates within 10 ns at ss -40 C
* first stages: NOR with FORCE on the OUT side, NAND with FORCEB on the OUTB side,
* the series devices twice as wide to keep the drive of the inverters they replace
xmo1pf O1F FORCE VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo1p O1 Q O1F VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo1n O1 Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo1nf O1 FORCE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo2p O2 O1 VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmo2n O2 O1 VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmo3p OUT O2 VDD VDD sg13_hv_pmos w=50u l=0.45u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
xmo3n OUT O2 VSS VSS sg13_hv_nmos w=25u l=0.45u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u

xmb1p B1 QB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb1pf B1 FORCEB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb1n B1 QB B1F VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb1nf B1F FORCEB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2p B2 B1 VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmb2n B2 B1 VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmb3p OUTB B2 VDD VDD sg13_hv_pmos w=50u l=0.45u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
xmb3n OUTB B2 VSS VSS sg13_hv_nmos w=25u l=0.45u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u

* estimated wire loads
xcw_out OUT VSS cparasitic c=50f
xcw_outb OUTB VSS cparasitic c=50f

.ends levelshift
