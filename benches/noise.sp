mamut-rx input-referred noise, high range
.include circuits/rx_core.sp
.include circuits/rx_channel.sp
.include benches/fixture.sp
vrange range_src 0 {vdd}
rrange range_src range 1k
xdut vdd 0 y z range vref ibias rx_channel
isens y 0 dc 0 ac 1

.control
set num_threads=1
* one summary point so every device's share is saved for the post script
noise v(z) isens lin 2 10e6 10.001e6 1
setplot noise1
let in_10meg_pa = inoise_spectrum[0]*1e12
echo "in_10meg_pa = $&in_10meg_pa"
set filetype=binary
write noise.raw
.endc
.end
