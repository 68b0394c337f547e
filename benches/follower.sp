mamut-rx follower loop gain, probe between FA and FG
.include circuits/rx_core.sp
.include benches/fixture.sp
vrange range_src 0 {vdd}
rrange range_src range 1k
xdut vdd 0 y z range vref vref ibias ao ao fa fg x x bd rx_core
isens y 0 dc 0
vprobe fg fa dc 0 ac 1
iprobe 0 fg dc 0 ac 0

.control
set num_threads=1

* Middlebrook's double injection, voltage then current
ac dec 40 1e5 1e11
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e5 1e11

* the two injections, combined into T by the post script
let tv_rest = -ac1.v(fa)/ac1.v(fg)
let ti_rest = ac2.i(vprobe)/(1 - ac2.i(vprobe))
set filetype=binary
write follower.raw tv_rest ti_rest
.endc
.end
