modrail frame, CLK stopped high in a phase C for 200 us
* With the frame library's hold of 3 periods, slot 2 of the third frame conducts from
* 20.125 us. CLK is held high from 20.4 us, mid-way through a high half, and let go
* 200 us later inside a high half.
.param stop_at=20.4u return_at=220.4u stop_level={vddd}
.control
let stop_at = 20.4u
let return_at = 220.4u
let run_stop = 274u
.endc
.include benches/review/clock_stop.spice
.end
