mamut-rx pixel, acquisition from the supply ramp to the first correct HIT
.include circuits/rx_core.sp
.include circuits/rx_disc.sp
.include circuits/rx_pixel.sp
.param csens=33p thr=10
* both supplies ramped in 1 us from zero, EN and RANGE tied high
vdd vdd 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vref vref_src 0 0.6
rref vref_src vref 1
cref vref 0 100n
ibias vdd ibias 20u
csens y 0 {csens}
chit hit 0 20f
rrange vddd range 1k
ren vddd en 1k
rthr3 vddd thr3 1k
rthr1 vddd thr1 1k
rthr4 0 thr4 1k
rthr2 0 thr2 1k
rthr0 0 thr0 1k
xdut vdd 0 vddd 0 y z hit range en thr4 thr3 thr2 thr1 thr0 vref vref ibias rx_pixel
* 30 ns pulses every 100 ns at three times the code-10 threshold, from the end of the ramp
isens y 0 pulse(0 30u 1.1u 0.5n 0.5n 30n 100n 25)

.control
set num_threads=1
save z hit vdd @isens[current]
tran 0.1n 3.6u 0 0.25n uic
let iin = @isens[current]
set filetype=binary
write acquire.raw v(z) v(hit) v(vdd) iin
.endc
.end
