* Pass stage DC sweeps
.option reltol=1e-4

* supplies and bias
vdd VDD 0 {vdd}
ibias IB 0 5u

* controls in phase C on channel 4
vdrive DRIVE 0 {vdd}
vdriveb DRIVEB 0 0
von1 ON1 0 0
von1b ON1B 0 {vdd}
von2 ON2 0 0
von2b ON2B 0 {vdd}
von3 ON3 0 0
von3b ON3B 0 {vdd}
von4 ON4 0 {vdd}
von4b ON4B 0 0

* error amplifier output behind its output resistance
veao EAOS 0 1.5 ac 1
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

* sweep pass current against EAO on channel 4
save v(EAO) v(xdut.PG) v(xdut.VP) v(VDD) i(vout4) i(vout1) i(vdd) @n.xdut.xmpass.nsg13_hv_pmos[vdss] @n.xdut.xmpass.nsg13_hv_pmos[ids]
dc veao 0 3.6 0.005
let ipass = i(vout4)
let vsd = v(VDD) - v(xdut.VP)
let margin = vsd - @n.xdut.xmpass.nsg13_hv_pmos[vdss]
meas dc eao_100u find v(EAO) when ipass=100u cross=last
meas dc eao_1m find v(EAO) when ipass=1m cross=last
meas dc eao_5m find v(EAO) when ipass=5m cross=last
meas dc pg_5m find v(xdut.PG) when ipass=5m cross=last
meas dc vsd_5m find vsd when ipass=5m cross=last
meas dc vsd_minus_vdsat_5m find margin when ipass=5m cross=last
meas dc ipass_eao_vdd find ipass at=3.0
meas dc ipass_ch4_max find ipass at=0
let overhead = -i(vdd) - ipass
meas dc idd_stage_100u find overhead when ipass=100u cross=last
meas dc idd_stage_5m find overhead when ipass=5m cross=last

* find the PG pole at 1 mA and 5 mA on channel 4
set eao1 = "$&eao_1m"
set eao5 = "$&eao_5m"
alter veao dc=$eao1
ac dec 20 10k 1g
let buffer = db(v(xdut.PG) / v(EAO))
meas ac buffer_gain_db find buffer at=10k
let corner_db = buffer_gain_db - 3
set cdb = "$&corner_db"
meas ac pg_pole_1m when buffer=$cdb fall=1
alter veao dc=$eao5
ac dec 20 10k 1g
let buffer = db(v(xdut.PG) / v(EAO))
meas ac pg_pole_5m when buffer=$cdb fall=1
alter veao dc=1.5

* sweep on channel 1 for the current limit
alter von4 dc=0
alter von4b dc=$vsup
alter von1 dc=$vsup
alter von1b dc=0
dc veao 0 3.6 0.01
let ilim = i(vout1)
meas dc ilimit_ch1 find ilim at=0
meas dc ipass_ch1_eao1 find ilim at=1.0

* park PG and clamp EAO with DRIVE low
alter vdrive dc=0
alter vdriveb dc=$vsup
alter veao dc=0
op
let ipark = i(vout1)
let pgpark = v(VDD) - v(xdut.PG)
let eaopark = v(VDD) - v(EAO)
let iddpark = -i(vdd)
echo "ipass_parked = $&ipark"
echo "pg_park_below_vdd = $&pgpark"
echo "eao_clamp_below_vdd = $&eaopark"
echo "idd_parked = $&iddpark"
.endc
.end
