modrail frame, CLK stopped low in a phase B for 200 us
* Slot 1 of the third frame opens at 21.375 us. CLK is held low from 20 ns into its
* phase B and let go 200 us later, both inside a low half of the clock.
.param stop_at=21.52u return_at=221.52u stop_level=0
.control
let stop_at = 21.52u
let return_at = 221.52u
let run_stop = 275u
.endc
.include benches/review/clock_stop.spice
.end
