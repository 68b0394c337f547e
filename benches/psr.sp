mamut-rx supply rejection, high range, referred to the sensor current
.include circuits/rx_core.sp
.include circuits/rx_channel.sp
.include benches/fixture.sp
vrange range_src 0 {vdd}
rrange range_src range 1k
xdut vdd 0 y z range vref ibias rx_channel
isens y 0 dc 0 ac 0

.control
set num_threads=1

* 1 V on VDD, then 1 A from the sensor, from 1 MHz to 10 MHz
alter @vdd[acmag] = 1
ac dec 10 1e6 10e6
alter @vdd[acmag] = 0
alter @isens[acmag] = 1
ac dec 10 1e6 10e6

* the sensor current that would give the same output as 1 V on VDD
let psr = abs(ac1.v(z))/abs(ac2.v(z))
let psr_1meg_a_per_v = psr[0]
let psr_10meg_a_per_v = psr[length(psr) - 1]
echo "psr_1meg_a_per_v = $&psr_1meg_a_per_v"
echo "psr_10meg_a_per_v = $&psr_10meg_a_per_v"
.endc
.end
