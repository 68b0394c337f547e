mamut-rx supply ramp to a settled output
.include circuits/rx_core.sp
.include circuits/rx_channel.sp
.param csens=33p
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref_src 0 0.6
rref vref_src vref 1
cref vref 0 100n
ibias vdd ibias 20u
rbias vdd ibias 1meg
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
meas tran final avg v(z) from=19u to=20u
* last time outside 5 mV of the final level, counted from the start of the ramp
let outside = abs(v(z) - final) gt 5e-3
let late = time*outside
let settle_us = vecmax(late)*1e6
echo "settle_us = $&settle_us"
.endc
.end
