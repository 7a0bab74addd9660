* Pass stage power-down
.option reltol=1e-4 method=gear
.param tfall=10u
.param sel1_level=1 equ_level=1

* supplies, VDD falling behind 0.2 ohm
vsupply vdd_src 0 pwl(0 {vdd} 1u {vdd} {1u+tfall} 0)
rsupply vdd_src VDD 0.2
vddd VDDD 0 {vddd}

* bias and amplifier output, both following VDD
bib IB 0 i=5u*max(v(VDD),0)/3.3
beao EAOS 0 v=0.6*v(VDD)
reao EAOS EAO 200k

* controls in the hold, behind 1 kohm
vsel1 sel1s 0 {sel1_level*vddd}
rsel1 sel1s SEL1 1k
vequ equs 0 {equ_level*vddd}
requ equs EQ 1k
rlo0 SEL2 0 1k
rlo1 SEL3 0 1k
rlo2 SEL4 0 1k
rlo3 ON1 0 1k
rlo4 ON2 0 1k
rlo5 ON3 0 1k
rlo6 ON4 0 1k
rlo7 DRIVE 0 1k

* level shifters on VMAX
xls_sel1 VDDD VMAX 0 SEL1 sel1_h sel1_hb levelshift
xls_sel2 VDDD VMAX 0 SEL2 sel2_h sel2_hb levelshift
xls_sel3 VDDD VMAX 0 SEL3 sel3_h sel3_hb levelshift
xls_sel4 VDDD VMAX 0 SEL4 sel4_h sel4_hb levelshift
xls_on1 VDDD VMAX 0 ON1 on1_h on1_hb levelshift
xls_on2 VDDD VMAX 0 ON2 on2_h on2_hb levelshift
xls_on3 VDDD VMAX 0 ON3 on3_h on3_hb levelshift
xls_on4 VDDD VMAX 0 ON4 on4_h on4_hb levelshift
xls_equ VDDD VMAX 0 EQ equ_h equ_hb levelshift
xls_drive VDDD VMAX 0 DRIVE drive_h drive_hb levelshift

xdut VDD 0 EAO pin1 pin2 pin3 pin4
+ sel1_h sel1_hb sel2_h sel2_hb sel3_h sel3_hb sel4_h sel4_hb
+ on1_h on1_hb on2_h on2_hb on3_h on3_hb on4_h on4_hb drive_h drive_hb IB VDD VMAX pass_stage

* output sense and hold capacitors, divider loads
vsense1 pin1 OUT1 0
vsense2 pin2 OUT2 0
vsense3 pin3 OUT3 0
vsense4 pin4 OUT4 0
chold1 OUT1 esr1 1u
resr1 esr1 0 0.2
chold2 OUT2 esr2 1u
resr2 esr2 0 0.2
chold3 OUT3 esr3 1u
resr3 esr3 0 0.2
chold4 OUT4 esr4 1u
resr4 esr4 0 0.2
rload1 OUT1 0 400k
rload2 OUT2 0 400k
rload3 OUT3 0 400k
rload4 OUT4 0 400k
.ic v(OUT1)=1.0 v(OUT2)=1.2 v(OUT3)=1.5 v(OUT4)=2.5 v(esr1)=0 v(esr2)=0 v(esr3)=0 v(esr4)=0

.control
set num_threads=1
save v(VDD) v(VMAX) v(xdut.VP) v(xdut.xsupply.g) v(OUT1) v(OUT2) v(OUT3) v(OUT4) v(on4_hb) v(drive_hb)
+ i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsupply)
+ @n.xdut.xmsp4.nsg13_hv_pmos[ids] @n.xdut.xmsp4.nsg13_hv_pmos[ijd] @n.xdut.xsupply.xmvdd.nsg13_hv_pmos[ids] @n.xdut.xmpass.nsg13_hv_pmos[ids] @n.xdut.xmpass.nsg13_hv_pmos[ijd]
tran 10n 40u
meas tran out1_peak max v(OUT1)
meas tran out2_peak max v(OUT2)
meas tran out3_peak max v(OUT3)
meas tran out4_start find v(OUT4) at=0.9u
meas tran out4_end find v(OUT4) at=39.9u
meas tran q4_out integ i(vsense4) from=1u to=40u
meas tran i4_peak min i(vsense4)
meas tran i4_max max i(vsense4)
meas tran ivdd_max max i(vsupply) from=1u to=40u
meas tran vmax_at6 find v(VMAX) at=6u
meas tran vmax_at11 find v(VMAX) at=11u
meas tran vmax_at20 find v(VMAX) at=20u
meas tran vp_at11 find v(xdut.VP) at=11u
meas tran vp_max max v(xdut.VP) from=1u to=40u
meas tran g_at11 find v(xdut.xsupply.g) at=11u
meas tran g_max max v(xdut.xsupply.g) from=1u to=40u
meas tran vdd_at_handover find v(VDD) when v(xdut.xsupply.g)=1.25 rise=1
wrdata power_down.txt v(VDD) v(VMAX) v(xdut.VP) v(xdut.xsupply.g) v(OUT1) v(OUT2) v(OUT3) v(OUT4) v(on4_hb) i(vsense4) i(vsupply) @n.xdut.xmsp4.nsg13_hv_pmos[ids] @n.xdut.xmsp4.nsg13_hv_pmos[ijd] @n.xdut.xsupply.xmvdd.nsg13_hv_pmos[ids] @n.xdut.xmpass.nsg13_hv_pmos[ids] @n.xdut.xmpass.nsg13_hv_pmos[ijd]
.endc
.end
