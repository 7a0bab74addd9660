Level shifter input charge
* The load copies the level shifter input replica of the sequencer logic bench
* (benches/include/sequencer_logic.spice). The kit's models come in through the
* source path that the run's .spiceinit sets.
.lib cornerMOShv.lib mos_tt

* one input edge each way, 2 ns long
vddd vddd 0 1.2
vin in 0 pwl(0 0 100n 0 102n 1.2 300n 1.2 302n 0 500n 0)

* input inverter, latch pull-down and wire
xminp vddd in vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminn 0 in 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdn 0 in 0 0 sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
cwire in 0 20f

.control
tran 0.1n 500n
meas tran qrise integ i(vin) from=90n to=290n
meas tran qfall integ i(vin) from=290n to=490n
let c_rise_ff = -1e15 * qrise / 1.2
let c_fall_ff = 1e15 * qfall / 1.2
echo "c_rise_ff = $&c_rise_ff"
echo "c_fall_ff = $&c_fall_ff"
.endc
.end
