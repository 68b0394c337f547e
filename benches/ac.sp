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

* bandwidth of each range against its 100 kHz level
let zh = abs(ac1.v(z))
let zl = abs(ac2.v(z))
let lim_high = zh[0]/sqrt(2)
let lim_low = zl[0]/sqrt(2)
meas ac f_high when zh=lim_high fall=1
meas ac f_low when zl=lim_low fall=1
let bw_high_mhz = f_high/1e6
let bw_low_mhz = f_low/1e6
echo "bw_high_mhz = $&bw_high_mhz"
echo "bw_low_mhz = $&bw_low_mhz"

* ratio at 1 MHz (point 40)
let ratio = zh[40]/zl[40]
echo "range_ratio = $&ratio"

* gate resistance and output resistance at X from the string's own nodes at 100 kHz
* q is the unit resistor's current, high over low; it falls short of 1 by the share lost to r_x
let vxh = abs(ac1.v(xdut.xcore.x)[0] - ac1.v(vref)[0])
let vxl = abs(ac2.v(xdut.xcore.x)[0] - ac2.v(vref)[0])
let vah = abs(ac1.v(xdut.xcore.xrange.a)[0] - ac1.v(vref)[0])
let val = abs(ac2.v(xdut.xcore.xrange.a)[0] - ac2.v(vref)[0])
let q = (vxh - vah)/(vxl - val)
let gx = (1 - q)/(vxh - q*vxl)
let rx_mohm = 1e-6/gx
let unit = (vxh - vah)/(1 - vxh*gx)
let ron_ohm = unit*val/(vxl - val)
echo "rx_mohm = $&rx_mohm"
echo "ron_ohm = $&ron_ohm"

* both responses for the plots
let zt_high = ac1.v(z)
let zt_low = ac2.v(z)
set filetype=binary
write ac.raw zt_high zt_low
.endc
.end
