Two single-pole transimpedances for the ac post script, 5k at 40 MHz and 1k at 120 MHz
ih 0 h dc 0 ac 1
rh h 0 5k
ch h 0 {1/(2*3.141592653589793*5k*40meg)}
il 0 l dc 0 ac 1
rl l 0 1k
cl l 0 {1/(2*3.141592653589793*1k*120meg)}

.control
set num_threads=1
ac dec 40 1e5 1e10
let zt_high = v(h)
let zt_low = v(l)
write ac.raw zt_high zt_low
.endc
.end
