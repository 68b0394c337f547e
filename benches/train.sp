mamut-rx pulse train, 10 ns pulses every 20 ns at full scale
.include circuits/rx_core.sp
.include circuits/rx_channel.sp
.include benches/fixture.sp
vrange range_src 0 {vdd}
rrange range_src range 1k
xdut vdd 0 y z range vref ibias rx_channel
* the train starts at 0.3 us, after a settled stretch that the post script checks
isens y 0 pulse(0 60u 0.3u 0.5n 0.5n 9.5n 20n 5)

.control
set num_threads=1
save z
tran 0.05n 0.41u 0.15u 0.05n
set filetype=binary
write train_high.raw v(z)

alter vrange dc = 0
alter @isens[pulse] = [ 0 300u 0.3u 0.5n 0.5n 9.5n 20n 5 ]
tran 0.05n 0.41u 0.15u 0.05n
write train_low.raw v(z)
.endc
.end
