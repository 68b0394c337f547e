mamut-rx follower loop gain, probe between FA and FG, both ranges, at rest and at full scale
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

* Middlebrook's double injection, voltage then current, at each of four points:
* high range at rest and with 60 uA drawn from Y, low range at rest and with 300 uA
* (full scale in each range, where X and Z sit lowest and the shunt carries least)
ac dec 40 1e5 1e11
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e5 1e11
alter isens dc = 60e-6
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1e5 1e11
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e5 1e11
alter vrange dc = 0
alter isens dc = 0
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1e5 1e11
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e5 1e11
alter isens dc = 300e-6
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1e5 1e11
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e5 1e11

* the two injections at each point, combined into T by the post script
let tv_high_rest = -ac1.v(fa)/ac1.v(fg)
let ti_high_rest = ac2.i(vprobe)/(1 - ac2.i(vprobe))
let tv_high_full = -ac3.v(fa)/ac3.v(fg)
let ti_high_full = ac4.i(vprobe)/(1 - ac4.i(vprobe))
let tv_low_rest = -ac5.v(fa)/ac5.v(fg)
let ti_low_rest = ac6.i(vprobe)/(1 - ac6.i(vprobe))
let tv_low_full = -ac7.v(fa)/ac7.v(fg)
let ti_low_full = ac8.i(vprobe)/(1 - ac8.i(vprobe))
set filetype=binary
write follower.raw tv_high_rest ti_high_rest tv_high_full ti_high_full tv_low_rest ti_low_rest tv_low_full ti_low_full
.endc
.end
