mamut-rx range string node A capacitance, high range
.include circuits/rx_range.sp
.include benches/fixture.sp
vrange range_src 0 {vdd}
rrange range_src range 1k

* rx_range alone with X held at VREF, so node A sees 1k in parallel with 4k and its own capacitance
xrange y vref range vdd 0 rx_range
vhold y vref 0
rzload z 0 1k
itest 0 xrange.a dc 0 ac 1

.control
set num_threads=1
save xrange.a
ac dec 100 1e5 1e11
let za = abs(v(xrange.a))
let half = za[0]/sqrt(2)
meas ac f_a when za=half fall=1
let ca_ff = 1e15/(2*pi*za[0]*f_a)
echo "ca_ff = $&ca_ff"
.endc
.end
