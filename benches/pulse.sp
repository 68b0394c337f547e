mamut-rx single 7 ns pulse in each range
.include circuits/rx_core.sp
.include circuits/rx_channel.sp
.include benches/fixture.sp
vrange range_src 0 {vdd}
rrange range_src range 1k
xdut vdd 0 y z range vref ibias rx_channel
* 40 uA in the high range, 200 uA in the low range, 0.5 ns edges
* the pulse starts at 0.3 us, after a settled stretch that the post script checks
isens y 0 pulse(0 40u 0.3u 0.5n 0.5n 6.5n 1)

.control
set num_threads=1
save z @isens[current]
tran 0.1n 0.7u 0.15u 0.1n
let iin = @isens[current]
set filetype=binary
write pulse_high.raw v(z) iin

alter vrange dc = 0
alter @isens[pulse] = [ 0 200u 0.3u 0.5n 0.5n 6.5n 1 ]
tran 0.1n 0.7u 0.15u 0.1n
let iin = @isens[current]
write pulse_low.raw v(z) iin
.endc
.end
