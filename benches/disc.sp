mamut-rx discriminator alone: delay against overdrive, kickback, hysteresis, ZB against code, power
.include circuits/rx_disc.sp
.include benches/disc_fixture.sp
.csparam code = {thr}
.csparam dark = {zdark}
.csparam half = {vddd/2}
.csparam logic = {vddd}
.csparam b4 = {vddd*(floor(thr/16) - 2*floor(thr/32))}
.csparam b3 = {vddd*(floor(thr/8) - 2*floor(thr/16))}
.csparam b2 = {vddd*(floor(thr/4) - 2*floor(thr/8))}
.csparam b1 = {vddd*(floor(thr/2) - 2*floor(thr/4))}
.csparam b0 = {vddd*(thr - 2*floor(thr/2))}

.control
set num_threads=1
save z hit xdut.zt xdut.zb @vdd[i] @vddd[i]

* rest: threshold above Z, and the supply current with no signal, at the operating point
* (the holder's loop has settled there, and the one-shot's capacitors are charged)
op
let zt_rest = v(xdut.zt)
let zb_rest = v(xdut.zb)
let idd = @vdd[i]
let iddd = @vddd[i]
let disc_power_mw = -(idd + iddd)*logic*1e3
let threshold_mv = (zt_rest - dark)*1e3
let holder_offset_mv = (zb_rest - dark)*1e3
echo "disc_power_mw = $&disc_power_mw"
echo "threshold_mv = $&threshold_mv"
echo "holder_offset_mv = $&holder_offset_mv"
* later analyses open new plots, so the rest figures travel as variables
set zt_rest_v = $&zt_rest
set zb_rest_v = $&zb_rest
set holder_v = $&holder_offset_mv
let step_mv = (zt_rest - zb_rest)*1e3
set step_v = $&step_mv

* delay from Z crossing the threshold to HIT at half VDDD, Z ramped in 1 ns from the dark level
foreach overdrive 5m 10m 20m 50m 100m 200m
  let top = $zt_rest_v + $overdrive
  alter @vz[pwl] = [ 0 $&dark 10n $&dark 11n $&top 40n $&top 41n $&dark ]
  tran 0.01n 60n 0 0.01n
  let cross_level = $zt_rest_v
  meas tran t_cross when v(z)=cross_level rise=1
  meas tran t_hit when v(hit)=half rise=1
  meas tran hit_low when v(hit)=0.1*logic rise=1
  meas tran hit_high when v(hit)=0.9*logic rise=1
  let delay_ns = (t_hit - t_cross)*1e9
  let hit_rise_ns = (hit_high - hit_low)*1e9
  echo "overdrive_mv = $overdrive"
  echo "delay_ns = $&delay_ns"
  echo "hit_rise_ns = $&hit_rise_ns"
  if $overdrive eq 10m
    set delay_10mv_v = $&delay_ns
  end
end
echo "delay_10mv_ns = $delay_10mv_v"

* kickback of the HIT edges at Z and ZB: the 50 mV pulse once at the run's code, where it fires,
* and once at code 31, where it does not; the difference on a common time grid is the kick
let top = $zt_rest_v + 50m
alter @vz[pwl] = [ 0 $&dark 10n $&dark 11n $&top 40n $&top 41n $&dark ]
tran 0.01n 60n 0 0.01n
linearize v(z) v(xdut.zb) v(hit)
set fired = $curplot
alter vthr4 dc = $&logic
alter vthr3 dc = $&logic
alter vthr2 dc = $&logic
alter vthr1 dc = $&logic
alter vthr0 dc = $&logic
tran 0.01n 180n 0 0.01n
linearize v(z) v(xdut.zb) v(hit)
set quiet = $curplot
let hits_quiet = vecmax({$quiet}.v(hit))
let kz = {$fired}.v(z) - {$quiet}.v(z)
let kzb = {$fired}.v(xdut.zb) - {$quiet}.v(xdut.zb)
let kick_z_mv = vecmax(abs(kz))*1e3
let kick_zb_mv = vecmax(abs(kzb))*1e3
echo "quiet_hit_max = $&hits_quiet"
echo "kick_z_mv = $&kick_z_mv"
echo "kick_zb_mv = $&kick_zb_mv"
alter vthr4 dc = $&b4
alter vthr3 dc = $&b3
alter vthr2 dc = $&b2
alter vthr1 dc = $&b1
alter vthr0 dc = $&b0

* hysteresis on slow ramps (0.2 mV/ns, so the delay adds about 0.3 mV to each trip), up and back down,
* each trip against ZB at the moment it trips, so the holder's slow drift during the ramp drops out
let start = $zt_rest_v - 20m
let top = $zt_rest_v + 20m
let bottom = $zt_rest_v - 40m
alter @vz[pwl] = [ 0 $&dark 10n $&dark 11n $&start 30n $&start 230n $&top 250n $&top 550n $&bottom ]
tran 0.1n 560n 0 0.1n
meas tran t_trip when v(hit)=half rise=1
meas tran z_trip find v(z) at=t_trip
meas tran zb_trip find v(xdut.zb) at=t_trip
meas tran t_fall when v(hit)=half fall=1
meas tran z_fall find v(z) at=t_fall
meas tran zb_fall find v(xdut.zb) at=t_fall
meas tran hit_fall_start when v(hit)=0.9*logic fall=1
meas tran hit_fall_stop when v(hit)=0.1*logic fall=1
let hysteresis_mv = ((z_trip - zb_trip) - (z_fall - zb_fall))*1e3
let hit_fall_ns = (hit_fall_stop - hit_fall_start)*1e9
echo "hysteresis_mv = $&hysteresis_mv"
echo "hit_fall_ns = $&hit_fall_ns"
alter @vz[pwl] = [ 0 $&dark 1 $&dark ]

* ZB against the DAC code, at the operating point: code 0 and code 31 against the run's own code
alter vthr4 dc = 0
alter vthr3 dc = 0
alter vthr2 dc = 0
alter vthr1 dc = 0
alter vthr0 dc = 0
op
let zb_zero = v(xdut.zb)
set zb_zero_v = $&zb_zero
alter vthr4 dc = $&logic
alter vthr3 dc = $&logic
alter vthr2 dc = $&logic
alter vthr1 dc = $&logic
alter vthr0 dc = $&logic
op
let zb_full = v(xdut.zb)
let zt_full = v(xdut.zt)
let zb_shift_mv = ($zb_rest_v - $zb_zero_v)*1e3
let zb_shift_31_mv = (zb_full - $zb_zero_v)*1e3
let threshold_31_mv = (zt_full - dark)*1e3
echo "zb_shift_mv = $&zb_shift_mv"
echo "zb_shift_31_mv = $&zb_shift_31_mv"
echo "threshold_31_mv = $&threshold_31_mv"
.endc
.end
