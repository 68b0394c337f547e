mamut-rx pole set behind the input loop, mirror to Z
.include circuits/rx_bias.sp
.include circuits/rx_mirror.sp
.include circuits/rx_range.sp
.include circuits/rx_follower.sp
.include benches/fixture.sp
vrange range_src 0 {vdd}
rrange range_src range 1k

* the blocks of rx_core without rx_input
* a bench current stands in for the shunt device at M, and Y is held at VREF
xbias ibias pt ns nc pc pf nf vdd 0 rx_bias
xmirror m x y pc ns nc vdd 0 rx_mirror
xrange x vref range vdd 0 rx_range
xfollower x z fa fa pf nf vdd 0 rx_follower
vhold y vref 0
ishunt m 0 dc 70u ac 1
itest 0 x dc 0 ac 0

.control
set num_threads=1
save x z
ac dec 40 1e5 1e10
alter @ishunt[acmag] = 0
alter @itest[acmag] = 1
ac dec 40 1e5 1e10
alter vrange dc = 0
ac dec 40 1e5 1e10

* X node alone, from the test current, in each range
let zx_high = abs(ac2.v(x))
let zx_low = abs(ac3.v(x))
let half_high = zx_high[0]/sqrt(2)
let half_low = zx_low[0]/sqrt(2)
meas ac f_x_high when zx_high=half_high fall=1
meas ac f_x_low when zx_low=half_low fall=1
let r_high = zx_high[0]
let cx_ff = 1e15/(2*pi*r_high*f_x_high)

* mirror transfer, the M drive over the X test response
let mirror = abs(ac1.v(x)/ac2.v(x))
let half_mirror = mirror[0]/sqrt(2)
meas ac f_mirror when mirror=half_mirror fall=1

* follower, Z over X
let follower = abs(ac1.v(z)/ac1.v(x))
let half_follower = follower[0]/sqrt(2)
meas ac f_follower when follower=half_follower fall=1
let follower_gain = follower[0]

let f_x_high_mhz = f_x_high/1e6
let f_x_low_mhz = f_x_low/1e6
let f_mirror_mhz = f_mirror/1e6
let f_follower_mhz = f_follower/1e6
echo "f_x_high_mhz = $&f_x_high_mhz"
echo "f_x_low_mhz = $&f_x_low_mhz"
echo "cx_ff = $&cx_ff"
echo "f_mirror_mhz = $&f_mirror_mhz"
echo "f_follower_mhz = $&f_follower_mhz"
echo "follower_gain = $&follower_gain"
.endc
.end
