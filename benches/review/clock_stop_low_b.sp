modrail frame, CLK stopped low in a phase B for 200 us
* With the frame library's hold of 3 periods, slot 1 of the third frame opens at
* 17.875 us. CLK is held low from 20 ns into its phase B and let go 200 us later, both
* inside a low half of the clock.
.param stop_at=18.02u return_at=218.02u stop_level=0
.control
let stop_at = 18.02u
let return_at = 218.02u
let run_stop = 272u
.endc
.include benches/review/clock_stop.spice
.end
