mamut-rx pixel transimpedance in both ranges, the discriminator as Z's only load
.include circuits/rx_core.sp
.include circuits/rx_disc.sp
.include circuits/rx_pixel.sp
.include benches/pixel_fixture.sp
vrange range_src 0 {vddd}
rrange range_src range 1k
ven en_src 0 {vddd}
ren en_src en 1k
xdut vdd 0 vddd 0 y z hit range en thr4 thr3 thr2 thr1 thr0 vref vref ibias rx_pixel
isens y 0 dc 0 ac 1

.control
set num_threads=1
save z
ac dec 40 1e5 1e10
alter vrange dc = 0
ac dec 40 1e5 1e10
let zt_high = ac1.v(z)
let zt_low = ac2.v(z)
set filetype=binary
write ac.raw zt_high zt_low
.endc
.end
