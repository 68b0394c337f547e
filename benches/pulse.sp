mamut-rx single 7 ns pulse in each range
.include circuits/rx_core.sp
.include circuits/rx_channel.sp
.include benches/fixture.sp
vrange range_src 0 {vdd}
rrange range_src range 1k
xdut vdd 0 y z range vref ibias rx_channel
* 40 uA in the high range, 200 uA in the low range, 0.5 ns edges
isens y 0 pulse(0 40u 2u 0.5n 0.5n 6.5n 1)

.control
set num_threads=1
save z @isens[current]
tran 0.1n 2.4u 1.9u 0.1n
meas tran base avg v(z) from=1.9u to=2u
let dz = v(z) - base
meas tran qout integ dz from=2u to=2.4u
let iin = @isens[current]
meas tran qin integ iin from=2u to=2.4u
let gain_ratio = qout/(qin*5000)
echo "gain_ratio = $&gain_ratio"

alter vrange dc = 0
alter @isens[pulse] = [ 0 200u 2u 0.5n 0.5n 6.5n 1 ]
tran 0.1n 2.4u 1.9u 0.1n
meas tran base avg v(z) from=1.9u to=2u
let dz = v(z) - base
meas tran qout integ dz from=2u to=2.4u
let iin = @isens[current]
meas tran qin integ iin from=2u to=2.4u
let gain_ratio = qout/(qin*1000)
echo "gain_ratio = $&gain_ratio"
.endc
.end
