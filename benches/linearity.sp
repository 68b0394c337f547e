mamut-rx DC transfer in both ranges
.include circuits/rx_core.sp
.include circuits/rx_channel.sp
.include benches/fixture.sp
vrange range_src 0 {vdd}
rrange range_src range 1k
xdut vdd 0 y z range vref ibias rx_channel
isens y 0 dc 0

.control
set num_threads=1
save z
dc isens 0 60u 2u
set filetype=binary
write lin_high.raw v(z)
alter vrange dc = 0
dc isens 0 300u 10u
write lin_low.raw v(z)
.endc
.end
