mamut-rx pixel, one HIT per pulse over the channel's pulses, RANGE switched in the run
.include circuits/rx_core.sp
.include circuits/rx_disc.sp
.include circuits/rx_pixel.sp
.include benches/pixel_fixture.sp
* high range first, RANGE falls at 1.5 us with 0.5 ns edges
vrange range_src 0 pwl(0 {vddd} 1.5u {vddd} 1.5005u 0)
rrange range_src range 1k
ven en_src 0 {vddd}
ren en_src en 1k
xdut vdd 0 vddd 0 y z hit range en thr4 thr3 thr2 thr1 thr0 vref vref ibias rx_pixel
* 40 uA pulses of 1, 7, 15 and 30 ns in the high range, 200 uA in the low range once acquisition is over
isens y 0 pwl(0 0
+ 0.3u 0 0.3005u 40u 0.3015u 40u 0.302u 0
+ 0.6u 0 0.6005u 40u 0.607u 40u 0.6075u 0
+ 0.9u 0 0.9005u 40u 0.915u 40u 0.9155u 0
+ 1.2u 0 1.2005u 40u 1.23u 40u 1.2305u 0
+ 3.2u 0 3.2005u 200u 3.2015u 200u 3.202u 0
+ 3.5u 0 3.5005u 200u 3.507u 200u 3.5075u 0
+ 3.8u 0 3.8005u 200u 3.815u 200u 3.8155u 0
+ 4.1u 0 4.1005u 200u 4.13u 200u 4.1305u 0)

.control
set num_threads=1
save z hit range @isens[current]
tran 0.1n 4.3u 0.15u 0.2n
let iin = @isens[current]
set filetype=binary
write hits.raw v(z) v(hit) v(range) iin
.endc
.end
