mamut-rx discriminator alone: delay against overdrive, hysteresis, ZB against code, offset, power
.include circuits/rx_disc.sp
.include benches/disc_fixture.sp
.csparam code = {thr}
.csparam dark = {zdark}
.csparam half = {vddd/2}
.csparam logic = {vddd}

.control
set num_threads=1
save z hit xdut.zt xdut.zb @vdd[i] @vddd[i]

* rest: threshold above Z, and the supply current with no signal
tran 1n 4u 0 5n
meas tran zt_rest avg v(xdut.zt) from=3u to=4u
meas tran zb_rest avg v(xdut.zb) from=3u to=4u
meas tran idd avg @vdd[i] from=3u to=4u
meas tran iddd avg @vddd[i] from=3u to=4u
let disc_power_mw = -(idd + iddd)*logic*1e3
let threshold_mv = (zt_rest - dark)*1e3
let holder_offset_mv = (zb_rest - dark)*1e3
echo "disc_power_mw = $&disc_power_mw"
echo "threshold_mv = $&threshold_mv"
echo "holder_offset_mv = $&holder_offset_mv"

* delay from Z crossing the threshold to HIT at half VDDD, Z ramped in 1 ns from the dark level
foreach overdrive 5m 10m 20m 50m 100m 200m
  let top = zt_rest + $overdrive
  alter @vz[pwl] = [ 0 $&dark 100n $&dark 101n $&top 140n $&top 141n $&dark ]
  tran 0.01n 180n 0 0.01n
  let cross_level = zt_rest
  meas tran t_cross when v(z)=cross_level rise=1
  meas tran t_hit when v(hit)=half rise=1
  meas tran hit_low when v(hit)=0.1*logic rise=1
  meas tran hit_high when v(hit)=0.9*logic rise=1
  meas tran zb_before avg v(xdut.zb) from=95n to=100n
  meas tran zb_top max v(xdut.zb) from=100n to=180n
  meas tran zb_bottom min v(xdut.zb) from=100n to=180n
  let delay_ns = (t_hit - t_cross)*1e9
  let hit_rise_ns = (hit_high - hit_low)*1e9
  let kick_zb_mv = max(abs(zb_top - zb_before), abs(zb_bottom - zb_before))*1e3
  echo "overdrive_mv = $overdrive"
  echo "delay_ns = $&delay_ns"
  echo "hit_rise_ns = $&hit_rise_ns"
  echo "kick_zb_mv = $&kick_zb_mv"
  if $overdrive eq 10m
    let delay_10mv_ns = delay_ns
  end
end
echo "delay_10mv_ns = $&delay_10mv_ns"

* hysteresis: Z up past the threshold, then down slowly until HIT falls
let top = zt_rest + 50m
let bottom = zt_rest - 20m
alter @vz[pwl] = [ 0 $&dark 100n $&dark 101n $&top 150n $&top 350n $&bottom ]
tran 0.05n 360n 0 0.05n
meas tran t_fall when v(hit)=half fall=1
meas tran z_fall find v(z) at=t_fall
meas tran hit_fall_start when v(hit)=0.9*logic fall=1
meas tran hit_fall_stop when v(hit)=0.1*logic fall=1
let hysteresis_mv = (zt_rest - z_fall)*1e3
let hit_fall_ns = (hit_fall_stop - hit_fall_start)*1e9
echo "hysteresis_mv = $&hysteresis_mv"
echo "hit_fall_ns = $&hit_fall_ns"

* trip level on a slow ramp, against the dark level and the DAC's own step, for the offset under mismatch
let top = zt_rest + 30m
alter @vz[pwl] = [ 0 $&dark 100n $&dark 200n $&top ]
tran 0.05n 210n 0 0.05n
meas tran t_trip when v(hit)=half rise=1
meas tran z_trip find v(z) at=t_trip
let offset_mv = (z_trip - zt_rest)*1e3 + holder_offset_mv
echo "offset_mv = $&offset_mv"

* ZB against the DAC current: code 0 and code 31 against the run's own code
alter vthr4 dc = 0
alter vthr3 dc = 0
alter vthr2 dc = 0
alter vthr1 dc = 0
alter vthr0 dc = 0
tran 1n 3u 0 5n
meas tran zb_zero avg v(xdut.zb) from=2.5u to=3u
alter vthr4 dc = $&logic
alter vthr3 dc = $&logic
alter vthr2 dc = $&logic
alter vthr1 dc = $&logic
alter vthr0 dc = $&logic
tran 1n 3u 0 5n
meas tran zb_full avg v(xdut.zb) from=2.5u to=3u
meas tran zt_full avg v(xdut.zt) from=2.5u to=3u
let zb_shift_mv = (zb_rest - zb_zero)*1e3
let zb_shift_31_mv = (zb_full - zb_zero)*1e3
let threshold_31_mv = (zt_full - dark)*1e3
echo "zb_shift_mv = $&zb_shift_mv"
echo "zb_shift_31_mv = $&zb_shift_31_mv"
echo "threshold_31_mv = $&threshold_31_mv"
.endc
.end
