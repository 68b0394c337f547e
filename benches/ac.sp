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
set filetype=binary

* each range: the sweep, then every node at 100 kHz alone, so the post script finds the string's node A
* by either of its names (xrange.a on the schematic, xrange_a in the extracted netlist)
ac dec 40 1e5 1e10
ac lin 1 1e5 1e5
write ac_nodes.raw
alter vrange dc = 0
ac lin 1 1e5 1e5
set appendwrite
write ac_nodes.raw
unset appendwrite
ac dec 40 1e5 1e10

* both responses, for the bandwidth and ratio in the post script and for the plots
let zt_high = ac1.v(z)
let zt_low = ac4.v(z)
write ac.raw zt_high zt_low
.endc
.end
