mamut-rx whole channel, 1 to 30 ns pulses, RANGE switched in the run
.include circuits/rx_core.sp
.include circuits/rx_channel.sp
.include benches/fixture.sp
* high range first, RANGE falls at 2.5 us with 0.5 ns edges
vrange range_src 0 pwl(0 {vdd} 2.5u {vdd} 2.5005u 0)
rrange range_src range 1k
xdut vdd 0 y z range vref ibias rx_channel
* 40 uA pulses in the high range, 200 uA in the low range, 0.5 ns edges
isens y 0 pwl(0 0
+ 0.3u 0 0.3005u 40u 0.3015u 40u 0.302u 0
+ 0.8u 0 0.8005u 40u 0.807u 40u 0.8075u 0
+ 1.3u 0 1.3005u 40u 1.315u 40u 1.3155u 0
+ 1.8u 0 1.8005u 40u 1.83u 40u 1.8305u 0
+ 4.5u 0 4.5005u 200u 4.5015u 200u 4.502u 0
+ 5u 0 5.0005u 200u 5.007u 200u 5.0075u 0
+ 5.5u 0 5.5005u 200u 5.515u 200u 5.5155u 0
+ 6u 0 6.0005u 200u 6.03u 200u 6.0305u 0)

.control
set num_threads=1
save z @isens[current]
tran 0.05n 6.5u 0.15u 0.05n
let iin = @isens[current]

* output and input, for the pulse charges in the post script and for the plots
set filetype=binary
write channel.raw v(z) iin
.endc
.end
