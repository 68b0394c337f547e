mamut-rx pixel, kickback of the HIT edges at Z
.include circuits/rx_core.sp
.include circuits/rx_disc.sp
.include circuits/rx_pixel.sp
.include benches/pixel_fixture.sp
vrange range_src 0 {vddd}
rrange range_src range 1k
ven en_src 0 {vddd}
ren en_src en 1k
xdut vdd 0 vddd 0 y z hit range en thr4 thr3 thr2 thr1 thr0 vref vref ibias rx_pixel
* a 20 uA, 30 ns pulse: it fires at code 10 and not at code 31, so the difference in Z is the kickback
isens y 0 pulse(0 20u 0.2u 0.5n 0.5n 30n 1)
.csparam logic = {vddd}

.control
set num_threads=1
save z hit
tran 0.05n 0.35u 0.1u 0.05n
set filetype=binary
write kick.raw v(z) v(hit)
alter vthr4 dc = $&logic
alter vthr2 dc = $&logic
alter vthr0 dc = $&logic
tran 0.05n 0.35u 0.1u 0.05n
set appendwrite
write kick.raw v(z) v(hit)
.endc
.end
