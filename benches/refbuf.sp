Reference buffer loop gain with its tap string and the error amplifier it drives
.option reltol=1e-4
.param state=4

* supplies and bias
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
xbias vdd vddd 0 ib_ref ib_eap ib_ean ib_buf bias_ok bias
xl4 ib_buf ib_buf vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* reference through its source impedance
vref vsrc 0 1.2
rref vsrc vref 1k
cref vref 0 1p

* buffer and tap string, loop opened at fb by a series source
* The gate of the input pair at fb draws no current, so the voltage ratio across the
* source is the loop gain.
xbuf vdd 0 vref fb top ib_ref refbuf
xtaps top t120 t075 t060 t050 0 taps
vinj fb t120 dc 0 ac 0

* error amplifier as the tap load, in phase C of the channel under test
* The reference tap switch closes only in phase C, when it joins the tap to INR, which
* the precharge divider has brought near the tap level in phase B. Channel 4 loads TOP
* itself, channel 1 the 0.5 V tap.
xerramp vdd 0 t050 t060 t075 top f1 f2 f3 f4 pre1 pre2 pre3 pre4 pregnd1 pregnd2 pregnd3 pregnd4
+ on1 on2 on3 on4
+ on1 on1b on2 on2b on3 on3b on4 on4b off offb eao ib_eap ib_ean erramp
von1 on1_src 0 0
vonb1 on1b_src 0 {vdd}
von2 on2_src 0 0
vonb2 on2b_src 0 {vdd}
von3 on3_src 0 0
vonb3 on3b_src 0 {vdd}
von4 on4_src 0 0
vonb4 on4b_src 0 {vdd}
voff off_src 0 0
voffb offb_src 0 {vdd}
ron1 on1_src on1 1k
ron1b on1b_src on1b 1k
ron2 on2_src on2 1k
ron2b on2b_src on2b 1k
ron3 on3_src on3 1k
ron3b on3b_src on3b 1k
ron4 on4_src on4 1k
ron4b on4b_src on4b 1k
roff off_src off 1k
roffb offb_src offb 1k

* outputs at target behind their dividers, switches open
vout1 out1 0 1.0
vout2 out2 0 1.2
vout3 out3 0 1.5
vout4 out4 0 2.5
xdiv1 out1 f1 pre1 pregnd1 0 divider
xdiv2 out2 f2 pre2 pregnd2 0 divider
xdiv3 out3 f3 pre3 pregnd3 0 divider
xdiv4 out4 f4 pre4 pregnd4 0 divider

* follower gate of the pass stage on EAO
xfollow fd eao pg pg sg13_hv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
ipg vdd pg 30u
rfd fd 0 1k

.control
let supply = @vvdd[dc]
set vhigh = "$&supply"
foreach channel 4 1
  * select the channel under test
  foreach other 1 2 3 4
    alter von$other dc = 0
    alter vonb$other dc = $vhigh
  end
  alter von$channel dc = $vhigh
  alter vonb$channel dc = 0
  op
  let vtop = v(top)
  let vt120 = v(t120)
  echo "top_v = $&vtop"
  echo "t120_v = $&vt120"

  * loop gain across the injection source
  alter vinj acmag = 1
  ac dec 40 1 1g
  let loop = -v(t120)/v(fb)
  let mag = db(loop)
  let ph = 180/pi*cph(loop)
  meas ac dc_gain_db find mag at=1
  meas ac ugf_hz when mag=0 fall=1
  meas ac ph_ugf find ph at=ugf_hz
  let pm = 180 + ph_ugf
  echo "phase_margin_deg = $&pm"
  meas ac f180 when ph=-180 fall=1
  meas ac mag180 find mag at=f180
  let gmargin = -mag180
  echo "gain_margin_db = $&gmargin"
  alter vinj acmag = 0
end

* report the CPU time of the analyses
rusage time
.endc
.end
