mamut-rx pixel, acquisition from an EN edge to the first correct HIT
.include circuits/rx_core.sp
.include circuits/rx_disc.sp
.include circuits/rx_pixel.sp
.include benches/pixel_fixture.sp
vrange range_src 0 {vddd}
rrange range_src range 1k
* EN low at the operating point, rising at 0.2 us with a 0.5 ns edge
ven en_src 0 pwl(0 0 0.2u 0 0.2005u {vddd})
ren en_src en 1k
xdut vdd 0 vddd 0 y z hit range en thr4 thr3 thr2 thr1 thr0 vref vref ibias rx_pixel
* 30 ns pulses every 100 ns at three times the threshold, from before EN rises until 2.5 us after it
isens y 0 pulse(0 {3u*thr} 0.1u 0.5n 0.5n 30n 100n 26)

.control
set num_threads=1
save z hit en @isens[current]
tran 0.1n 2.75u 0 0.25n
let iin = @isens[current]
set filetype=binary
write acquire.raw v(z) v(hit) v(en) iin
.endc
.end
