* Reference buffer loop gain with its tap string
.option reltol=1e-4

* supplies and bias
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
xbias vdd vddd 0 ib_ref ib_eap ib_ean ib_buf bias_ok bias

* bias loads for the unused outputs
xl2 ib_eap ib_eap vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl3 ib_ean ib_ean vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl4 ib_buf ib_buf vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* reference through its source impedance
vref vsrc 0 1.2
rref vsrc vref 1k
cref vref 0 1p

* buffer and tap string
xbuf vdd 0 vref fb top ib_ref refbuf
xtaps top t120 t075 t060 t050 0 taps

* tap switch load
ctop top 0 250f
c075 t075 0 250f
c060 t060 0 250f
c050 t050 0 250f

* loop broken at fb
lbrk t120 fb 1e6
cbrk fb inj 1
vinj inj 0 dc 0 ac 1

.control
* check the operating point
op
let vtop = v(top)
let vt120 = v(t120)
echo "top_v = $&vtop"
echo "t120_v = $&vt120"
* take the loop gain from the injection at fb
ac dec 40 1 1g
let loop = -v(t120)/v(fb)
let mag = db(loop)
let ph = 180/pi*cph(loop)
* find gain, crossover and margins
meas ac dc_gain_db find mag at=1
meas ac ugf_hz when mag=0 fall=1
meas ac ph_ugf find ph at=ugf_hz
let pm = 180 + ph_ugf
echo "phase_margin_deg = $&pm"
meas ac f180 when ph=-180 fall=1
meas ac mag180 find mag at=f180
let gmargin = -mag180
echo "gain_margin_db = $&gmargin"
.endc
.end
