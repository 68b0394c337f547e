mamut-rx supply ramp to a settled output
.include circuits/rx_core.sp
.include circuits/rx_channel.sp
.param csens=33p
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref_src 0 0.6
rref vref_src vref 1
cref vref 0 100n
ibias vdd ibias 20u
csens y 0 {csens}
cz z 0 0.5p
vrange range_src 0 pwl(0 0 1u {vdd})
rrange range_src range 1k
xdut vdd 0 y z range vref ibias rx_channel
isens y 0 dc 0

.control
set num_threads=1
save z
tran 2n 20u 0 10n uic
set filetype=binary
write powerup.raw v(z)
.endc
.end
