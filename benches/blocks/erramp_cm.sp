* Error amplifier common-mode step with tied inputs

.option reltol=1e-4 method=gear

* supplies and bias
vsupply VDD 0 {vdd}
ibiasp IBP 0 5u
ibiasn IBN 0 5u

* common mode from 1.25 V to 0.5 V at 2 us and back at 6 us
vcm CM 0 pwl(0 1.25 2u 1.25 2.01u 0.5 6u 0.5 6.01u 1.25)
* both inputs tied to one tap behind 30 kohm
rtap CM R1 30k
rtie R1 F1 1
vidle IDLE 0 0.6
ridle2 IDLE R2 30k
ridle3 IDLE R3 30k
ridle4 IDLE R4 30k
rfb2 IDLE F2 100k
rfb3 IDLE F3 100k
rfb4 IDLE F4 100k

* channel 1 selected, equaliser open
rsel SEL1 VDD 1k
rselb SEL1B 0 1k
rlow OFF 0 1k
rhigh OFFB VDD 1k

xerramp VDD 0 R1 R2 R3 R4 F1 F2 F3 F4 R1 R2 R3 R4 0 0 0 0
+ SEL1 OFF OFF OFF
+ SEL1 SEL1B OFF OFFB OFF OFFB OFF OFFB OFF OFFB EAO IBP IBN erramp

* follower gate of the pass stage, taken as 0.2 pF
ifollow VDD PG 30u
xfollow 0 EAO PG PG sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
cgate EAO 0 0.15p

.control
set num_threads=1
dc vcm 0.3 1.4 0.05
meas dc eao_cm_min min v(EAO)
meas dc eao_cm_max max v(EAO)
let eao_cm_span_v = eao_cm_max - eao_cm_min
echo "eao_cm_span_v = $&eao_cm_span_v"

tran 2n 10u
meas tran eao_high find v(EAO) at=1.95u
meas tran eao_low find v(EAO) at=5.95u
meas tran eao_back find v(EAO) at=9.95u
meas tran eao_peak max v(EAO) from=2u to=10u
meas tran eao_dip min v(EAO) from=2u to=10u
let eao_step_down_v = eao_low - eao_high
let eao_step_up_v = eao_back - eao_low
let eao_excursion_v = max(abs(eao_peak - eao_high), abs(eao_dip - eao_high))
echo "eao_step_down_v = $&eao_step_down_v"
echo "eao_step_up_v = $&eao_step_up_v"
echo "eao_excursion_v = $&eao_excursion_v"
.endc
.end
