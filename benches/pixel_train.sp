mamut-rx pixel pulse train, 10 ns pulses every 20 ns at full scale, the discriminator firing on each
.include circuits/rx_core.sp
.include circuits/rx_disc.sp
.include circuits/rx_pixel.sp
.include benches/pixel_fixture.sp
vrange range_src 0 {vddd}
rrange range_src range 1k
ven en_src 0 {vddd}
ren en_src en 1k
xdut vdd 0 vddd 0 y z hit range en thr4 thr3 thr2 thr1 thr0 vref vref ibias rx_pixel
isens y 0 pulse(0 60u 0.3u 0.5n 0.5n 9.5n 20n 5)

.control
set num_threads=1
save z
tran 0.05n 0.41u 0.15u 0.05n
set filetype=binary
write train_high.raw v(z)

alter vrange dc = 0
alter @isens[pulse] = [ 0 300u 0.3u 0.5n 0.5n 9.5n 20n 5 ]
tran 0.05n 0.41u 0.15u 0.05n
write train_low.raw v(z)
.endc
.end
