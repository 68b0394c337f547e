Two single-pole transimpedances for the ac post script, 5k at 40 MHz and 1k at 120 MHz, and a string with known r_x and gate
ih 0 h dc 0 ac 1
rh h 0 5k
ch h 0 {1/(2*3.141592653589793*5k*40meg)}
il 0 l dc 0 ac 1
rl l 0 1k
cl l 0 {1/(2*3.141592653589793*1k*120meg)}

* string: 1k from X to A, 4k from A to VREF, 1 MOhm from X to VREF, a 10 Ohm gate closed in the second run
vvref vref 0 dc 0
ix vref xdut.x dc 0 ac 1
rx xdut.x vref 1meg
r1 xdut.x xdut.xcore.xrange.a 1k
r4 xdut.xcore.xrange.a vref 4k
rgate xdut.xcore.xrange.a vref 1e12

.control
set num_threads=1
ac dec 40 1e5 1e10
alter rgate 10
ac dec 40 1e5 1e10
let zt_high = ac1.v(h)
let zt_low = ac1.v(l)
set filetype=binary
write ac.raw zt_high zt_low
set appendwrite
setplot ac1
write ac_nodes.raw
setplot ac2
write ac_nodes.raw
.endc
.end
