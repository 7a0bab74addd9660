* Pass stage output switch resistance
.option reltol=1e-4

* supplies and bias
vdd VDD 0 {vdd}
ibias IB 0 5u

* controls in phase C, every switch open to begin with
vdrive DRIVE 0 {vdd}
vdriveb DRIVEB 0 0
von1 ON1 0 0
von1b ON1B 0 {vdd}
von2 ON2 0 0
von2b ON2B 0 {vdd}
von3 ON3 0 0
von3b ON3B 0 {vdd}
von4 ON4 0 0
von4b ON4B 0 {vdd}

* error amplifier output behind its output resistance
veao EAOS 0 1.5
reao EAOS EAO 200k

* outputs held at target
vout1 OUT1 0 1.0
vout2 OUT2 0 1.2
vout3 OUT3 0 1.5
vout4 OUT4 0 2.5

xdut VDD 0 EAO OUT1 OUT2 OUT3 OUT4 0 VDD 0 VDD 0 VDD 0 VDD
+ ON1 ON1B ON2 ON2B ON3 ON3B ON4 ON4B DRIVE DRIVEB IB pass_stage

.control
set num_threads=1

* read the supply for the control lines
op
let supply = v(VDD)
set vsup = "$&supply"
save v(xdut.VP) i(vout1) i(vout2) i(vout3) i(vout4)

* close each switch in turn and read its resistance at 5 mA
alter von1 dc=$vsup
alter von1b dc=0
dc veao 0 3.6 0.005
let r = (v(xdut.VP) - 1.0) / i(vout1)
meas dc r_switch1 find r when i(vout1)=5m cross=last
alter von1 dc=0
alter von1b dc=$vsup

alter von2 dc=$vsup
alter von2b dc=0
dc veao 0 3.6 0.005
let r = (v(xdut.VP) - 1.2) / i(vout2)
meas dc r_switch2 find r when i(vout2)=5m cross=last
alter von2 dc=0
alter von2b dc=$vsup

alter von3 dc=$vsup
alter von3b dc=0
dc veao 0 3.6 0.005
let r = (v(xdut.VP) - 1.5) / i(vout3)
meas dc r_switch3 find r when i(vout3)=5m cross=last
alter von3 dc=0
alter von3b dc=$vsup

alter von4 dc=$vsup
alter von4b dc=0
dc veao 0 3.6 0.005
let r = (v(xdut.VP) - 2.5) / i(vout4)
meas dc r_switch4 find r when i(vout4)=5m cross=last
.endc
.end
