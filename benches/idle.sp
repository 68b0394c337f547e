mamut-rx idle levels and power
.include circuits/rx_core.sp
.include circuits/rx_channel.sp
.include benches/fixture.sp
vrange range_src 0 {vdd}
rrange range_src range 1k
xdut vdd 0 y z range vref ibias rx_channel
isens y 0 dc 0

.control
set num_threads=1
* levels from a transient, since a failed operating point would pass silently as a transient one
tran 2n 20u 0 20n
meas tran idd avg i(vdd) from=18u to=20u
meas tran z_level avg v(z) from=18u to=20u
meas tran y_level avg v(y) from=18u to=20u
meas tran vref_level avg v(vref) from=18u to=20u
meas tran supply avg v(vdd) from=18u to=20u
let power_mw = -idd*supply*1e3
let z_dc_mv = z_level*1e3
let y_offset_mv = (y_level - vref_level)*1e3
echo "power_mw = $&power_mw"
echo "z_dc_mv = $&z_dc_mv"
echo "y_offset_mv = $&y_offset_mv"
.endc
.end
