* Switch supply selector
.subckt supply_select VDD OUT4 VSS VMAX

* VMAX supplies the level shifters and the wells of the PMOS switches at VP. It follows
* VDD in operation and is handed to OUT4, the highest output, once VDD falls to about
* 2.4 V. The hand-over must come before VDD is a threshold below OUT4, where a switch
* gate on VDD would let OUT4 drive VP and VP the lower outputs.

* divide VDD to three quarters
* four 0.5u/169u units of about 500 kohm: 1.65 uA at 3.3 V
xrk1 VDD K VSS rhigh w=0.5u l=169u b=0
xrk2 K K2 VSS rhigh w=0.5u l=169u b=0
xrk3 K2 K3 VSS rhigh w=0.5u l=169u b=0
xrk4 K3 VSS VSS rhigh w=0.5u l=169u b=0

* detect VDD low against OUT4
* xmdetp is off in operation (K is 2.25 V or more at VDD 3.0 V, OUT4 2.5 V) and
* overcomes the 0.3u/10u pull-down once OUT4 stands about a threshold above K
xmdetp G K OUT4 VMAX sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmdetn G VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminvp GB G VMAX VMAX sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminvn GB G VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VDD branch
* 100u/0.45u: about 20 ohm, the level shifters charge 2 pF gates through it within 10 ns
xmvdd VMAX G VDD VMAX sg13_hv_pmos w=100u l=0.45u ng=10 as=22p ad=19p ps=128.8u pd=107.6u

* OUT4 branch
* 4u: carries only the static current of the level shifters
xmout4 VMAX GB OUT4 VMAX sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* decoupling
* 40u x 40u MIM, about 2.4 pF
xcdec VMAX VSS cap_cmim w=40u l=40u

* estimated wire loads
xcw_vmax VMAX VSS cparasitic c=100f
xcw_g G VSS cparasitic c=10f

.ends supply_select
