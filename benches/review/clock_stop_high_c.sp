modrail frame, CLK stopped high in a phase C for 200 us
* Slot 2 of the third frame conducts from 23.625 us. CLK is held high from 23.9 us,
* mid-way through a high half, and let go 200 us later inside a high half.
.param stop_at=23.9u return_at=223.9u stop_level={vddd}
.control
let stop_at = 23.9u
let return_at = 223.9u
let run_stop = 277u
.endc
.include benches/review/clock_stop.spice
.end
