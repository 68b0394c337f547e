mamut-rx transimpedance in both ranges
.include circuits/rx_core.sp
.include circuits/rx_channel.sp
.include benches/fixture.sp
vrange range_src 0 {vdd}
rrange range_src range 1k
xdut vdd 0 y z range vref ibias rx_channel
isens y 0 dc 0 ac 1

.control
set num_threads=1
ac dec 40 1e5 1e10
alter vrange dc = 0
ac dec 40 1e5 1e10

* gate resistance and output resistance at X from the string's own nodes at 100 kHz
* q is the unit resistor's current, high over low; it falls short of 1 by the share lost to r_x
let vxh = abs(ac1.v(xdut.x)[0] - ac1.v(vref)[0])
let vxl = abs(ac2.v(xdut.x)[0] - ac2.v(vref)[0])
let vah = abs(ac1.v(xdut.xcore.xrange_a)[0] - ac1.v(vref)[0])
let val = abs(ac2.v(xdut.xcore.xrange_a)[0] - ac2.v(vref)[0])
let q = (vxh - vah)/(vxl - val)
let gx = (1 - q)/(vxh - q*vxl)
let rx_mohm = 1e-6/gx
let unit = (vxh - vah)/(1 - vxh*gx)
let ron_ohm = unit*val/(vxl - val)
echo "rx_mohm = $&rx_mohm"
echo "ron_ohm = $&ron_ohm"

* both responses, for the bandwidth and ratio in the post script and for the plots
let zt_high = ac1.v(z)
let zt_low = ac2.v(z)
set filetype=binary
write ac.raw zt_high zt_low
.endc
.end
