* Reference buffer and taps, closed loop at DC
.option reltol=1e-4

* supplies and bias
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
xbias vdd vddd 0 ib_ref ib_eap ib_ean ib_buf bias_ok bias
xl2 ib_eap ib_eap vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl3 ib_ean ib_ean vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl4 ib_buf ib_buf vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* reference through its source impedance
vref vsrc 0 1.2
rref vsrc vref 1k

* buffer with its 1.2 V tap fed back
vmeas vdd vdd_buf 0
xbuf vdd_buf 0 vref t120 top ib_ref refbuf
vmt top top_taps 0
xtaps top_taps t120 t075 t060 t050 0 taps

.control
* check offset, supply current and tap ratios
op
* refer the output error to the input through the feedback ratio 24/25
let offset_mv = (v(top) - 1.25) * 1e3 * 24 / 25
let ivdd_ua = i(vmeas) * 1e6
let itaps_ua = i(vmt) * 1e6
let r075 = v(t075) / v(t120)
let r060 = v(t060) / v(t120)
let r050 = v(t050) / v(t120)
let err075_pct = (r075 * 24 / 15 - 1) * 100
let err060_pct = (r060 * 24 / 12 - 1) * 100
let err050_pct = (r050 * 24 / 10 - 1) * 100
echo "offset_mv = $&offset_mv"
echo "refbuf_ivdd_ua = $&ivdd_ua"
echo "taps_i_ua = $&itaps_ua"
echo "tap075_error_pct = $&err075_pct"
echo "tap060_error_pct = $&err060_pct"
echo "tap050_error_pct = $&err050_pct"

* sweep the supply for line shift at the top of the string
dc vvdd 3.0 3.6 0.01
meas dc top30 find v(top) at=3.0
meas dc top36 find v(top) at=3.59
let line_mv = (top36 - top30) * 1e3
echo "top_line_mv = $&line_mv"
.endc
.end
