* Level shifter transient
.option reltol=1e-4 method=gear

* supplies
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}

* input pulse with 2 ns edges behind 1 kohm
vin INS 0 pwl(0 0 50n 0 52n {vddd} 150n {vddd} 152n 0)
rin INS IN 1k

* switch gates of one channel as the load
* the shared controls, with the gates of the other nine shifters (about 4 fF each) and 150 fF of wire
xctl VDDD VDD 0 0 FORCEB ABSENT shift_control
cforceb FORCEB 0 190f
cabsent ABSENT 0 190f
xdut VDDD VDD 0 IN OUT OUTB 0 FORCEB ABSENT levelshift
cout OUT 0 2p
coutb OUTB 0 2p

.control
set num_threads=1
save v(IN) v(OUT) v(OUTB) v(VDD) v(VDDD) i(vdd) i(vddd)
tran 0.05n 250n

* measure delays from IN at half VDDD to the outputs at half VDD
meas tran vlogic find v(VDDD) at=1n
let hin = vlogic / 2
meas tran vsup find v(VDD) at=1n
let hout = vsup / 2
meas tran tpd_out_rise trig v(IN) val=$&hin rise=1 targ v(OUT) val=$&hout rise=1
meas tran tpd_out_fall trig v(IN) val=$&hin fall=1 targ v(OUT) val=$&hout fall=1
meas tran tpd_outb_fall trig v(IN) val=$&hin rise=1 targ v(OUTB) val=$&hout fall=1
meas tran tpd_outb_rise trig v(IN) val=$&hin fall=1 targ v(OUTB) val=$&hout rise=1
let skew_out = abs(tpd_out_rise - tpd_out_fall)
let skew_outb = abs(tpd_outb_rise - tpd_outb_fall)
echo "rise_fall_difference_out = $&skew_out"
echo "rise_fall_difference_outb = $&skew_outb"

* check that both outputs settle to the rails
meas tran out_high find v(OUT) at=140n
meas tran out_low find v(OUT) at=240n
meas tran outb_low find v(OUTB) at=140n

* read static supply currents long after each edge
meas tran idd_static_high avg i(vdd) from=120n to=148n
meas tran idd_static_low avg i(vdd) from=220n to=248n
meas tran iddd_static_high avg i(vddd) from=120n to=148n
.endc
.end
