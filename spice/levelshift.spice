* Level shifter VDDD to VDD
.subckt levelshift VDDD VDD VSS IN OUT OUTB FORCE FORCEB ABSENT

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
* ABSENT and FORCEB come from the shift_control block that all ten shifters share.
xmforce QB ABSENT VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output buffers
* FORCE high pulls O1 low and B1 high, so OUT falls and OUTB rises whatever
* the latch holds. The latch is left alone, so a forced shifter draws nothing
* from VDDD while IN holds Q low through the 8u pull-down.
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
