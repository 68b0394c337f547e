mamut-rx whole channel, 1 to 30 ns pulses, RANGE switched in the run
.include circuits/rx_core.sp
.include circuits/rx_channel.sp
.include benches/fixture.sp
* high range first, RANGE falls at 5 us with 0.5 ns edges
vrange range_src 0 pwl(0 {vdd} 5u {vdd} 5.0005u 0)
rrange range_src range 1k
xdut vdd 0 y z range vref ibias rx_channel
* 40 uA pulses in the high range, 200 uA in the low range, 0.5 ns edges
isens y 0 pwl(0 0
+ 2u 0 2.0005u 40u 2.0015u 40u 2.002u 0
+ 2.5u 0 2.5005u 40u 2.507u 40u 2.5075u 0
+ 3u 0 3.0005u 40u 3.015u 40u 3.0155u 0
+ 3.5u 0 3.5005u 40u 3.53u 40u 3.5305u 0
+ 7u 0 7.0005u 200u 7.0015u 200u 7.002u 0
+ 7.5u 0 7.5005u 200u 7.507u 200u 7.5075u 0
+ 8u 0 8.0005u 200u 8.015u 200u 8.0155u 0
+ 8.5u 0 8.5005u 200u 8.53u 200u 8.5305u 0)

.control
set num_threads=1
save z @isens[current]
tran 0.05n 9u 1.8u 0.05n
let iin = @isens[current]

* output and input, for the pulse charges in the post script and for the plots
set filetype=binary
write channel.raw v(z) iin
.endc
.end
