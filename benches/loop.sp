mamut-rx input loop gain, probe between AO and SG
.include circuits/rx_core.sp
.include benches/fixture.sp
vrange range_src 0 0
rrange range_src range 1k
xdut vdd 0 y z range vref ibias ao sg fa fa rx_core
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

* T from the two injections, 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let tv_idle = -ac1.v(ao)/ac1.v(sg)
let ti_idle = ac2.i(vprobe)/(1 - ac2.i(vprobe))
let t_idle = (tv_idle*ti_idle - 1)/(tv_idle + ti_idle + 2)
let tv_full = -ac3.v(ao)/ac3.v(sg)
let ti_full = ac4.i(vprobe)/(1 - ac4.i(vprobe))
let t_full = (tv_full*ti_full - 1)/(tv_full + ti_full + 2)

let mag_idle = abs(t_idle)
let mag_full = abs(t_full)
let phase_idle = 180/pi*cph(t_idle)
let phase_full = 180/pi*cph(t_full)
meas ac fc_idle when mag_idle=1 fall=1
meas ac fc_full when mag_full=1 fall=1
meas ac phase_at_idle find phase_idle when mag_idle=1 fall=1
meas ac phase_at_full find phase_full when mag_full=1 fall=1
let pm_idle = 180 + phase_at_idle
let pm_full = 180 + phase_at_full
let dc_gain = mag_idle[0]
echo "loop_gain_dc = $&dc_gain"
echo "pm_deg = $&pm_idle"
echo "pm_deg = $&pm_full"

* loop gain at rest for the pole-set estimate
set filetype=binary
write loop.raw t_idle
.endc
.end
