Level shifter forced low with its input high
.option reltol=1e-4 method=gear

* supplies
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}

* input raised at 50 ns and held, force from 200 ns to 600 ns, each with 2 ns edges behind 1 kohm
vin INS 0 pwl(0 0 50n 0 52n {vddd})
rin INS IN 1k
vforce FORCES 0 pwl(0 0 200n 0 202n {vdd} 600n {vdd} 602n 0)
rforce FORCES FORCE 1k

* switch gates of one channel as the load
* the shared controls, with the gates of the other nine shifters (about 4 fF each) and 150 fF of wire
xctl VDDD VDD 0 FORCE FORCEB ABSENT shift_control
cforceb FORCEB 0 190f
cabsent ABSENT 0 190f
xdut VDDD VDD 0 IN OUT OUTB FORCE FORCEB ABSENT levelshift
cout OUT 0 2p
coutb OUTB 0 2p

.control
set num_threads=1
save v(IN) v(FORCE) v(FORCEB) v(OUT) v(OUTB) v(VDD) v(VDDD) i(vdd) i(vddd)
tran 0.05n 800n

* levels
meas tran vsup find v(VDD) at=1n
let hout = vsup / 2
let lowout = vsup / 10
let highout = vsup * 0.9

* latch set by the input before the force
meas tran out_before_force find v(OUT) at=190n
meas tran outb_before_force find v(OUTB) at=190n
meas tran iddd_unforced avg i(vddd) from=120n to=190n
meas tran idd_unforced avg i(vdd) from=120n to=190n

* time from FORCE at half VDD to OUT below a tenth of VDD and OUTB above nine tenths
meas tran t_out_low trig v(FORCE) val=$&hout rise=1 targ v(OUT) val=$&lowout fall=1
meas tran t_outb_high trig v(FORCE) val=$&hout rise=1 targ v(OUTB) val=$&highout rise=1

* forced state and its supply currents, read well after the edge
meas tran out_forced find v(OUT) at=590n
meas tran outb_forced find v(OUTB) at=590n
meas tran out_max_forced max v(OUT) from=240n to=600n
meas tran iddd_forced avg i(vddd) from=300n to=590n
meas tran idd_forced avg i(vdd) from=300n to=590n

* release: OUT back high with the input still high
meas tran t_out_high_release trig v(FORCE) val=$&hout fall=1 targ v(OUT) val=$&highout td=600n rise=1
meas tran out_released find v(OUT) at=790n
meas tran outb_released find v(OUTB) at=790n
.endc
.end
