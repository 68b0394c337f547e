mamut-rx range string alone, resistance in each range at full scale
vdd vdd 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 1
cref vref 0 100n
vrange range_src 0 {vdd}
rrange range_src range 1k
xdut x vref range vdd 0 rx_range
itest 0 x dc 60u

.control
set num_threads=1
op
let r_high_ohm = (v(x) - v(vref))/60e-6
echo "r_high_ohm = $&r_high_ohm"
set r_high = "$&r_high_ohm"
alter vrange dc = 0
alter itest dc = 300e-6
op
let r_low_ohm = (v(x) - v(vref))/300e-6
let string_ratio = $r_high/r_low_ohm
echo "r_low_ohm = $&r_low_ohm"
echo "string_ratio = $&string_ratio"
.endc
.end
