mamut-rx pixel, sensor current that just fires at one code, high range
.include circuits/rx_core.sp
.include circuits/rx_disc.sp
.include circuits/rx_pixel.sp
.include benches/pixel_fixture.sp
vrange range_src 0 {vddd}
rrange range_src range 1k
ven en_src 0 {vddd}
ren en_src en 1k
xdut vdd 0 vddd 0 y z hit range en thr4 thr3 thr2 thr1 thr0 vref vref ibias rx_pixel
* 30 ns pulses, long enough for Z to settle, short against the holder
isens y 0 pulse(0 1u 30n 0.5n 0.5n 30n 1)
.csparam code = {thr}
.csparam half = {vddd/2}

.control
set num_threads=1
save hit

* bisection on the pulse height, each try from the operating point with the holder settled
let low = (0.7*code - 0.5)*1e-6
let high = (1.3*code + 0.5)*1e-6
let step = 0
while step < 7
  let height = (low + high)/2
  * reset, so each try solves its operating point afresh: seeded with the last try's fired state,
  * the one-shot settled with HIT at 0.78 V and the next try fired at a lower height
  reset
  alter @isens[pulse] = [ 0 $&height 30n 0.5n 0.5n 30n 1 ]
  tran 0.1n 90n 0 0.1n
  meas tran hit_top max v(hit)
  if hit_top > half
    let high = height
  else
    let low = height
  end
  let step = step + 1
end
let thr_ua = (low + high)/2*1e6
echo "thr_ua = $&thr_ua"
.endc
.end
