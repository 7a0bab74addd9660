* Bias currents, supply current and supply detector
.option reltol=1e-4
.csparam vddd_v={vddd}

* supplies, each branch through its own meter
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vmb vdd vdd_bias 0
xbias vdd_bias vddd 0 ib_ref ib_eap ib_ean ib_buf bias_ok bias
cok bias_ok 0 10f

* receiving diodes
vm1 vdd m1 0
vm2 vdd m2 0
vm3 vdd m3 0
vm4 vdd m4 0
xl1 ib_ref ib_ref m1 m1 sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl2 ib_eap ib_eap m2 m2 sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl3 ib_ean ib_ean m3 m3 sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl4 ib_buf ib_buf m4 m4 sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
* operating point at the corner supply
op
let ib_ref_ua = i(vm1) * 1e6
let ib_eap_ua = i(vm2) * 1e6
let ib_ean_ua = i(vm3) * 1e6
let ib_buf_ua = i(vm4) * 1e6
let bias_ivdd_ua = i(vmb) * 1e6
let bias_ivddd_ua = -i(vvddd) * 1e6
let startup_ua = @n.xbias.xs1_6.nsg13_hv_pmos[ids] * 1e6
let bias_ok_v = v(bias_ok)
echo "ib_ref_ua = $&ib_ref_ua"
echo "ib_eap_ua = $&ib_eap_ua"
echo "ib_ean_ua = $&ib_ean_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "bias_ivdd_ua = $&bias_ivdd_ua"
echo "bias_ivddd_ua = $&bias_ivddd_ua"
echo "startup_ua = $&startup_ua"
echo "bias_ok_v = $&bias_ok_v"

* sweep the supply up and down for the flag threshold and the line shift
dc vvdd 0 3.6 0.005
let half = vddd_v / 2
let iout = i(vm1) * 1e6
meas dc vdd_ok_rise when v(bias_ok)=half rise=1
meas dc ib30 find iout at=3.0
meas dc ib36 find iout at=3.595
let ib_line_pct = (ib36 / ib30 - 1) * 100
echo "ib_line_pct = $&ib_line_pct"
set rise_v = $&vdd_ok_rise
dc vvdd 3.6 0 -0.005
let half = vddd_v / 2
meas dc vdd_ok_fall when v(bias_ok)=half fall=1
let hyst = ($rise_v - vdd_ok_fall) * 1e3
echo "vdd_ok_hyst_mv = $&hyst"

* flag with VDDD up and VDD absent
alter vvdd dc=0
op
let bias_ok_novdd_v = v(bias_ok)
echo "bias_ok_novdd_v = $&bias_ok_novdd_v"
.endc
.end
