* Bias, reference buffer and taps from a supply ramp
.option reltol=1e-4 method=gear
.param tramp=10u
.csparam vddd_v={vddd}

* supply ramp, VDDD already up
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvddd vddd 0 {vddd}
xbias vdd vddd 0 ib_ref ib_eap ib_ean ib_buf bias_ok bias
cok bias_ok 0 10f

* bias loads, one of them measured
vmb vdd mb 0
xl2 ib_eap ib_eap mb mb sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl3 ib_ean ib_ean vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl4 ib_buf ib_buf vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* reference through its source impedance
vref vsrc 0 1.2
rref vsrc vref 1k
cref vref 0 1p

* buffer and taps with their switch load
xbuf vdd 0 vref t120 top ib_ref refbuf
xtaps top t120 t075 t060 t050 0 taps
ctop top 0 250f
c075 t075 0 250f
c060 t060 0 250f
c050 t050 0 250f

.control
save v(vdd) v(bias_ok) i(vmb) v(top) v(t120) v(t075) v(t060) v(t050)

* run the 10 us ramp
echo "bias_startup: 10 us ramp"
tran 20n 60u

* take final values near the end of the run
let ib = i(vmb)
meas tran ib_fin find ib at=59u
meas tran top_fin find v(top) at=59u
meas tran t120_fin find v(t120) at=59u
meas tran t075_fin find v(t075) at=59u
meas tran t060_fin find v(t060) at=59u
meas tran t050_fin find v(t050) at=59u

* find the last exit from the 1 % band of each signal
let d_ib = abs(ib / ib_fin - 1) - 0.01
let d_top = abs(v(top) / top_fin - 1) - 0.01
let d_t120 = abs(v(t120) / t120_fin - 1) - 0.01
let d_t075 = abs(v(t075) / t075_fin - 1) - 0.01
let d_t060 = abs(v(t060) / t060_fin - 1) - 0.01
let d_t050 = abs(v(t050) / t050_fin - 1) - 0.01
meas tran ts_ib when d_ib=0 cross=last
meas tran ts_top when d_top=0 cross=last
meas tran ts_t120 when d_t120=0 cross=last
meas tran ts_t075 when d_t075=0 cross=last
meas tran ts_t060 when d_t060=0 cross=last
meas tran ts_t050 when d_t050=0 cross=last

* report the latest of them from the start of the ramp
let ts = ts_ib
if ts_top > ts
  let ts = ts_top
end
if ts_t120 > ts
  let ts = ts_t120
end
if ts_t075 > ts
  let ts = ts_t075
end
if ts_t060 > ts
  let ts = ts_t060
end
if ts_t050 > ts
  let ts = ts_t050
end
let settle_us = ts * 1e6
echo "settle_us = $&settle_us"

* time the flag
let half = vddd_v / 2
meas tran t_ok when v(bias_ok)=half rise=1
let ok_rise_us = t_ok * 1e6
echo "bias_ok_rise_us = $&ok_rise_us"

* run the 1 ms ramp
echo "bias_startup: 1 ms ramp"
alterparam tramp=1m
reset
tran 200n 1.1m

* find the supply at which the flag rises, and the flag below 2 V
let half = vddd_v / 2
meas tran vdd_ok find v(vdd) when v(bias_ok)=half rise=1
echo "bias_ok_rise_vdd = $&vdd_ok"
meas tran t_2v when v(vdd)=2.0 rise=1
meas tran ok_low_max max v(bias_ok) from=0 to=$&t_2v
echo "bias_ok_below_2v_max_v = $&ok_low_max"
.endc
.end
