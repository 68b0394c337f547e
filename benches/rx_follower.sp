mamut-rx follower alone, gain into the comparator input
.include circuits/rx_bias.sp
vdd vdd 0 {vdd}
ibias vdd ibias 20u
xbias ibias pt ns nc pc pf nf vdd 0 rx_bias
vx x_src 0 dc 0.75 ac 1
rx x_src x 50
xdut x z fa fa pf nf vdd 0 rx_follower
cz z 0 0.5p

.control
set num_threads=1
save x z
ac dec 20 1e5 1e7
let gain = abs(v(z)/v(x))
let follower_gain = gain[20]
echo "follower_gain = $&follower_gain"
.endc
.end
