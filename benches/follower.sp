mamut-rx follower loop gain, probe between FA and FG
.include circuits/rx_core.sp
.include benches/fixture.sp
vrange range_src 0 {vdd}
rrange range_src range 1k
xdut vdd 0 y z range vref ibias ao ao fa fg rx_core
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

* T from the two injections, 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let tv = -ac1.v(fa)/ac1.v(fg)
let ti = ac2.i(vprobe)/(1 - ac2.i(vprobe))
let tloop = (tv*ti - 1)/(tv + ti + 2)
let mag = abs(tloop)
let phase = 180/pi*cph(tloop)
meas ac fc when mag=1 fall=1
meas ac phase_at_fc find phase when mag=1 fall=1
let pm_deg = 180 + phase_at_fc
let fc_mhz = fc/1e6
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
