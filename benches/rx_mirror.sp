rx_mirror current gain, M to X at 1 MHz
.include circuits/rx_bias.sp

vdd vdd 0 {vdd}
ibias vdd ibias 20u
xbias ibias pt ns nc pc pf nf vdd 0 rx_bias

* the shunt device draws 70 uA and the test current out of M
* X and Y sit at their working levels, X through the source that reads the output
xdut m x y pc ns nc vdd 0 rx_mirror
ishunt m 0 dc 70u ac 1
vx x 0 0.75
vy y 0 0.6

* a plain Newton start lands on a false operating point with M far below ground,
* so the operating point starts from gmin stepping
.option noopiter

.control
set num_threads=1
save m x vx#branch
op
echo "m_dc = $&v(m)"
ac lin 1 1e6 1e6
let gain = mag(vx#branch)
echo "gain = $&gain"
.endc
.end
