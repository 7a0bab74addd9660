* Sequencer logic on transistors

* The bench supplies logic_vddd through a source called vsupplylogic, so that the
* logic's own current can be read apart.

* stdcell netlist, driven from the bench's logic_ control nodes
xsequencerlogic logic_vddd 0 logic_clk logic_rst_n logic_slot_1us logic_bias_ok logic_stop
+ logic_sel1 logic_sel2 logic_sel3 logic_sel4 logic_on1 logic_on2 logic_on3 logic_on4
+ logic_eq logic_drive logic_ready slot_sequencer

* level shifter inputs
* Each control drives the input inverter (2u and 1u) and the 8u latch pull-down of its
* level shifter, with 20 fF of wire as in the macro. The inverter PMOS sits on the
* bench's VDDD and the NMOS on ground, so only the control's own charge comes from
* vsupplylogic.
.subckt sequencer_logic_load IN VDDD VSS
xminp VDDD IN VDDD VDDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminn VSS IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdn VSS IN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcw IN VSS cparasitic c=20f
.ends sequencer_logic_load

xloadsel1 logic_sel1 vddd 0 sequencer_logic_load
xloadsel2 logic_sel2 vddd 0 sequencer_logic_load
xloadsel3 logic_sel3 vddd 0 sequencer_logic_load
xloadsel4 logic_sel4 vddd 0 sequencer_logic_load
xloadon1 logic_on1 vddd 0 sequencer_logic_load
xloadon2 logic_on2 vddd 0 sequencer_logic_load
xloadon3 logic_on3 vddd 0 sequencer_logic_load
xloadon4 logic_on4 vddd 0 sequencer_logic_load
xloadeq logic_eq vddd 0 sequencer_logic_load
xloaddrive logic_drive vddd 0 sequencer_logic_load

* READY leaves the macro on an estimated 20 fF of wire
xcwready logic_ready 0 cparasitic c=20f
