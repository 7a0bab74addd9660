Missing-clock detector
.option reltol=1e-4 method=gear
.include build/rtl/sg13g2_stdcell.spice

* detector supplies ramped in 2 us with no clock, and separate supplies for its loads
vdd VDD 0 pwl(0 0 2u {vdd})
vddd VDDD 0 pwl(0 0 0.5u 0 2.5u {vddd})
vddload VDDL 0 {vdd}
vdddload VDDDL 0 {vddd}

* 4 MHz clock with 2 ns edges behind 100 ohm from 4.125 us, stopped high
* from 9.876 us to 12 us and low from 15 us to 17 us
vclk CLKS 0 pwl
+ 0 0 4125n 0 4127n {vddd} 4250n {vddd} 4252n 0 4375n 0 4377n {vddd} 4500n {vddd} 4502n 0 4625n 0
+ 4627n {vddd} 4750n {vddd} 4752n 0 4875n 0 4877n {vddd} 5000n {vddd} 5002n 0 5125n 0 5127n {vddd}
+ 5250n {vddd} 5252n 0 5375n 0 5377n {vddd} 5500n {vddd} 5502n 0 5625n 0 5627n {vddd} 5750n {vddd}
+ 5752n 0 5875n 0 5877n {vddd} 6000n {vddd} 6002n 0 6125n 0 6127n {vddd} 6250n {vddd} 6252n 0
+ 6375n 0 6377n {vddd} 6500n {vddd} 6502n 0 6625n 0 6627n {vddd} 6750n {vddd} 6752n 0 6875n 0
+ 6877n {vddd} 7000n {vddd} 7002n 0 7125n 0 7127n {vddd} 7250n {vddd} 7252n 0 7375n 0 7377n {vddd}
+ 7500n {vddd} 7502n 0 7625n 0 7627n {vddd} 7750n {vddd} 7752n 0 7875n 0 7877n {vddd} 8000n {vddd}
+ 8002n 0 8125n 0 8127n {vddd} 8250n {vddd} 8252n 0 8375n 0 8377n {vddd} 8500n {vddd} 8502n 0
+ 8625n 0 8627n {vddd} 8750n {vddd} 8752n 0 8875n 0 8877n {vddd} 9000n {vddd} 9002n 0 9125n 0
+ 9127n {vddd} 9250n {vddd} 9252n 0 9375n 0 9377n {vddd} 9500n {vddd} 9502n 0 9625n 0 9627n {vddd}
+ 9750n {vddd} 9752n 0 9875n 0 9877n {vddd} 12000n {vddd} 12002n 0 12125n 0 12127n {vddd}
+ 12250n {vddd} 12252n 0 12375n 0 12377n {vddd} 12500n {vddd} 12502n 0 12625n 0 12627n {vddd}
+ 12750n {vddd} 12752n 0 12875n 0 12877n {vddd} 13000n {vddd} 13002n 0 13125n 0 13127n {vddd}
+ 13250n {vddd} 13252n 0 13375n 0 13377n {vddd} 13500n {vddd} 13502n 0 13625n 0 13627n {vddd}
+ 13750n {vddd} 13752n 0 13875n 0 13877n {vddd} 14000n {vddd} 14002n 0 14125n 0 14127n {vddd}
+ 14250n {vddd} 14252n 0 14375n 0 14377n {vddd} 14500n {vddd} 14502n 0 14625n 0 14627n {vddd}
+ 14750n {vddd} 14752n 0 14875n 0 14877n {vddd} 15000n {vddd} 15002n 0 17000n 0 17002n {vddd}
+ 17125n {vddd} 17127n 0 17250n 0 17252n {vddd} 17375n {vddd} 17377n 0 17500n 0 17502n {vddd}
+ 17625n {vddd} 17627n 0 17750n 0 17752n {vddd} 17875n {vddd} 17877n 0 18000n 0 18002n {vddd}
+ 18125n {vddd} 18127n 0 18250n 0 18252n {vddd} 18375n {vddd} 18377n 0 18500n 0 18502n {vddd}
+ 18625n {vddd} 18627n 0 18750n 0 18752n {vddd} 18875n {vddd} 18877n 0 19000n 0 19002n {vddd}
rclk CLKS CLK 100

xdut VDD VDDD 0 CLK FLAG STOP clock_detector

* start the timers at 0 V
* With every supply at 0 V the timer nodes have no DC path, and the operating
* point of one mismatch sample at slow_cold failed with a singular matrix at T2.
.ic v(xdut.T1)=0 v(xdut.T2)=0

* FLAG drives the FORCE inputs of ten level shifters, each behind 20 fF of wire,
* and their shared controls
xctl VDDDL VDDL 0 FLAG FORCEB ABSENT shift_control
cforcebwire FORCEB 0 100f
cabsentwire ABSENT 0 100f
xls1 VDDDL VDDL 0 0 O1 OB1 FLAG FORCEB ABSENT levelshift
xls2 VDDDL VDDL 0 0 O2 OB2 FLAG FORCEB ABSENT levelshift
xls3 VDDDL VDDL 0 0 O3 OB3 FLAG FORCEB ABSENT levelshift
xls4 VDDDL VDDL 0 0 O4 OB4 FLAG FORCEB ABSENT levelshift
xls5 VDDDL VDDL 0 0 O5 OB5 FLAG FORCEB ABSENT levelshift
xls6 VDDDL VDDL 0 0 O6 OB6 FLAG FORCEB ABSENT levelshift
xls7 VDDDL VDDL 0 0 O7 OB7 FLAG FORCEB ABSENT levelshift
xls8 VDDDL VDDL 0 0 O8 OB8 FLAG FORCEB ABSENT levelshift
xls9 VDDDL VDDL 0 0 O9 OB9 FLAG FORCEB ABSENT levelshift
xls10 VDDDL VDDL 0 0 O10 OB10 FLAG FORCEB ABSENT levelshift
cflagwire FLAG 0 200f

* STOP drives one stdcell input and 20 fF
xstopload STOPX STOP VDDDL 0 sg13g2_buf_1
cstopwire STOP 0 20f

.control
set num_threads=1
save v(VDD) v(VDDD) v(CLK) v(FLAG) v(STOP) i(vdd) i(vddd)
tran 5n 19.5u

* levels for the crossings
meas tran vsup find v(VDD) at=19.4u
let hout = vsup / 2
meas tran vlogic find v(VDDD) at=19.4u
let hin = vlogic / 2

* power-up with no clock: FLAG and STOP high, and steady
meas tran flag_max_powered max v(FLAG) from=3u to=4.1u
meas tran flag_min_powered min v(FLAG) from=3u to=4.1u
meas tran stop_min_powered min v(STOP) from=3u to=4.1u

* flag while the clock runs, after the release that follows the first edges
meas tran flag_max_running max v(FLAG) from=6u to=9.87u
meas tran stop_max_running max v(STOP) from=6u to=9.87u
meas tran flag_max_restarted max v(FLAG) from=13u to=15u
meas tran flag_max_last_run max v(FLAG) from=18u to=19.2u

* clock stopped high, last edge at 9.876 us
meas tran flag_rise_stop_high when v(FLAG)=$&hout rise=1 td=9.876u
meas tran stop_rise_stop_high when v(STOP)=$&hin rise=1 td=9.876u
let t_flag_after_last_edge_high = flag_rise_stop_high - 9.876u
let t_stop_after_last_edge_high = stop_rise_stop_high - 9.876u
echo "t_flag_after_last_edge_high = $&t_flag_after_last_edge_high"
echo "t_stop_after_last_edge_high = $&t_stop_after_last_edge_high"

* clock back with a falling edge at 12.001 us
meas tran flag_fall_return_high when v(FLAG)=$&hout fall=1 td=12.001u
meas tran stop_fall_return_high when v(STOP)=$&hin fall=1 td=12.001u
let t_flag_after_return_from_high = flag_fall_return_high - 12.001u
let t_stop_after_return_from_high = stop_fall_return_high - 12.001u
echo "t_flag_after_return_from_high = $&t_flag_after_return_from_high"
echo "t_stop_after_return_from_high = $&t_stop_after_return_from_high"

* clock stopped low, last edge at 15.001 us
meas tran flag_rise_stop_low when v(FLAG)=$&hout rise=1 td=15.001u
meas tran stop_rise_stop_low when v(STOP)=$&hin rise=1 td=15.001u
let t_flag_after_last_edge_low = flag_rise_stop_low - 15.001u
let t_stop_after_last_edge_low = stop_rise_stop_low - 15.001u
echo "t_flag_after_last_edge_low = $&t_flag_after_last_edge_low"
echo "t_stop_after_last_edge_low = $&t_stop_after_last_edge_low"

* clock back with a rising edge at 17.001 us
meas tran flag_fall_return_low when v(FLAG)=$&hout fall=1 td=17.001u
meas tran stop_fall_return_low when v(STOP)=$&hin fall=1 td=17.001u
let t_flag_after_return_from_low = flag_fall_return_low - 17.001u
let t_stop_after_return_from_low = stop_fall_return_low - 17.001u
echo "t_flag_after_return_from_low = $&t_flag_after_return_from_low"
echo "t_stop_after_return_from_low = $&t_stop_after_return_from_low"

* shortest time FLAG stays high after STOP rises, which the sequencer has to clear in
let stop_lag_high = stop_rise_stop_high - flag_rise_stop_high
let stop_lag_low = stop_rise_stop_low - flag_rise_stop_low
let clear_time_high = t_flag_after_return_from_high - stop_lag_high
let clear_time_low = t_flag_after_return_from_low - stop_lag_low
echo "clear_time_high = $&clear_time_high"
echo "clear_time_low = $&clear_time_low"

* supply currents over whole clock periods, and with the clock stopped
meas tran idd_running avg i(vdd) from=7u to=9.75u
meas tran iddd_running avg i(vddd) from=7u to=9.75u
meas tran idd_stopped_high avg i(vdd) from=11.3u to=11.95u
meas tran iddd_stopped_high avg i(vddd) from=11.3u to=11.95u
meas tran idd_stopped_low avg i(vdd) from=16.2u to=16.95u
meas tran iddd_stopped_low avg i(vddd) from=16.2u to=16.95u
.endc
.end
