* Pass stage slot transient on channel 4
.option reltol=1e-4 method=gear

* supplies and bias
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
ibias IB 0 5u

* sequencer outputs with 2 ns edges behind 1 kohm
vondrv ON4S 0 pwl(0 0 250n 0 252n {vddd} 1.8u {vddd} 1.802u 0)
ron4 ON4S ON4L 1k
vdrvdrv DRIVES 0 pwl(0 0 250n 0 252n {vddd} 1.8u {vddd} 1.802u 0)
rdrive DRIVES DRIVEL 1k

* level shifters for channel 4 and DRIVE
* the shared controls, with the gates of the other eight shifters (about 4 fF each) and 140 fF of wire
xctl VDDD VDD 0 0 FORCEB ABSENT shift_control
cforceb FORCEB 0 170f
cabsent ABSENT 0 170f
xlson4 VDDD VDD 0 ON4L ON4 ON4B 0 FORCEB ABSENT levelshift
xlsdrive VDDD VDD 0 DRIVEL DRIVE DRIVEB 0 FORCEB ABSENT levelshift

* other channels held open
von1 ON1 0 0
von1b ON1B 0 {vdd}
von2 ON2 0 0
von2b ON2B 0 {vdd}
von3 ON3 0 0
von3b ON3B 0 {vdd}
vout1 OUT1 0 1.0
vout2 OUT2 0 1.2
vout3 OUT3 0 1.5

* error amplifier output behind its output resistance, stepped to 0 V at 1 us to reach the limit
veao EAOS VDD pwl(0 -1.5 1u -1.5 1.01u -3.0)
reao EAOS EAO 200k

* hold capacitor with its ESR, starting at target, and a 1 mA load
xdut VDD 0 EAO OUT1 OUT2 OUT3 OUT4 0 VDD 0 VDD 0 VDD 0 VDD
+ ON1 ON1B ON2 ON2B ON3 ON3B ON4 ON4B DRIVE DRIVEB IB pass_stage
resr OUT4 OUT4C 0.2
chold OUT4C 0 1u
iload OUT4 0 1m
.ic v(OUT4C)=2.5

.control
set num_threads=1
save v(VDD) v(DRIVE) v(EAO) v(xdut.PG) v(OUT4) i(vdd) @resr[i] v(xdut.VP)
tran 0.1n 2.1u

* time the release of clamp and park from DRIVE at half VDD
meas tran vsup find v(VDD) at=10n
let hout = vsup / 2
let near = vsup - 0.1
meas tran t_eao_release trig v(DRIVE) val=$&hout rise=1 targ v(EAO) val=$&near fall=1
meas tran t_pg_release trig v(DRIVE) val=$&hout rise=1 targ v(xdut.PG) val=$&near fall=1 td=200n

* report the pass current in phase C and at the limit
let ipass = @resr[i] + 1m
meas tran ipass_phase_c avg ipass from=0.8u to=1u
meas tran ipass_limit_peak max ipass from=1u to=1.8u
meas tran ipass_limit avg ipass from=1.6u to=1.8u
meas tran ipass_limit_min min ipass from=1.4u to=1.8u

* time the park after DRIVE falls and check the pass current is off
meas tran t_park trig v(DRIVE) val=$&hout fall=1 targ v(xdut.PG) val=$&near rise=1 td=1.7u
meas tran ipass_parked avg ipass from=2.0u to=2.1u
meas tran ipass_before_drive max ipass from=50n to=250n
meas tran pg_dip_after_drive min v(xdut.PG) from=250n to=300n
meas tran eao_phase_c find v(EAO) at=1u
.endc
.end
