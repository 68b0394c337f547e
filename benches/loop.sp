mamut-rx input loop gain, probe between AO and SG
.include circuits/rx_core.sp
.include benches/fixture.sp
vrange range_src 0 0
rrange range_src range 1k
xdut vdd 0 y z range vref vref ibias ao sg fa fa x x bd rx_core
isens y 0 dc 0
vprobe sg ao dc 0 ac 1
iprobe 0 sg dc 0 ac 0

.control
set num_threads=1

* Middlebrook's double injection, voltage then current, at no input and at 300 uA
ac dec 40 1e5 1e10
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e5 1e10
alter isens dc = 300e-6
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1e5 1e10
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e5 1e10

* the two injections at rest and at full scale, combined into T by the post script
let tv_idle = -ac1.v(ao)/ac1.v(sg)
let ti_idle = ac2.i(vprobe)/(1 - ac2.i(vprobe))
let tv_full = -ac3.v(ao)/ac3.v(sg)
let ti_full = ac4.i(vprobe)/(1 - ac4.i(vprobe))
let t_idle = (tv_idle*ti_idle - 1)/(tv_idle + ti_idle + 2)
let dc_gain = abs(t_idle[0])
echo "loop_gain_dc = $&dc_gain"
let t_full = (tv_full*ti_full - 1)/(tv_full + ti_full + 2)
let full_gain = abs(t_full[0])
echo "loop_gain_full_dc = $&full_gain"
set filetype=binary
write loop.raw tv_idle ti_idle tv_full ti_full
.endc
.end
