* Level shifter with VDDD absent
.option reltol=1e-4 method=gear

* VDD ramps in 10 us while VDDD stays at 0 V, then VDDD ramps from 30 us
vdd VDD 0 pwl(0 0 10u {vdd})
vddd VDDD 0 pwl(0 0 30u 0 40u {vddd} 60u {vddd} 61u 0)

* input held high by its driver, so it follows VDDD
rin VDDD IN 1k
cin IN 0 5f

* the shared controls, with the gates of the other nine shifters (about 4 fF each) and 150 fF of wire
xctl VDDD VDD 0 0 FORCEB ABSENT shift_control
cforceb FORCEB 0 190f
cabsent ABSENT 0 190f
xdut VDDD VDD 0 IN OUT OUTB 0 FORCEB ABSENT levelshift
cout OUT 0 2p
coutb OUTB 0 2p

.control
set num_threads=1
save v(OUT) v(OUTB) v(VDD) v(VDDD) v(ABSENT) i(vdd)
tran 10n 100u

* report the outputs during the ramp, at VDD with VDDD absent, after VDDD is up and after it is removed
meas tran out_max_ramp max v(OUT) from=0 to=10u
meas tran out_vddd_absent find v(OUT) at=28u
meas tran outb_vddd_absent find v(OUTB) at=28u
meas tran out_vddd_present find v(OUT) at=58u
meas tran out_vddd_removed find v(OUT) at=100u
meas tran absent_vddd_removed find v(ABSENT) at=100u
meas tran idd_vddd_absent avg i(vdd) from=20u to=28u
meas tran idd_vddd_present avg i(vdd) from=50u to=58u

* time OUT falling after VDDD is removed
meas tran vsup find v(VDD) at=50u
let hout = vsup / 2
meas tran vlogic find v(VDDD) at=50u
let hin = vlogic / 2
meas tran t_release_after_vddd_off trig v(VDDD) val=$&hin fall=1 targ v(OUT) val=$&hout fall=1
.endc
.end
