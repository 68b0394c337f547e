mamut-rx discriminator alone: the trip level at Z on a slow ramp, for the offset under mismatch
.include circuits/rx_disc.sp
.include benches/disc_fixture.sp
.csparam dark = {zdark}
.csparam half = {vddd/2}

.control
set num_threads=1
save z hit xdut.zt xdut.zb

* the DAC's own step and the holder's offset at the operating point
op
let step_mv = (v(xdut.zt) - v(xdut.zb))*1e3
let holder_mv = (v(xdut.zb) - dark)*1e3
set step_v = $&step_mv
set holder_v = $&holder_mv
let start = v(xdut.zt) - 20m
let top = v(xdut.zt) + 20m
set start_v = $&start
set top_v = $&top

* Z steps to 20 mV under the threshold, then ramps at 0.2 mV/ns past it; the trip is read against ZB
* at the moment HIT crosses half VDDD, so the holder's drift during the ramp drops out, and the
* comparator's delay adds the same 0.3 mV or so to every sample
alter @vz[pwl] = [ 0 $&dark 20n $&dark 21n $start_v 50n $start_v 250n $top_v ]
tran 0.1n 260n 0 0.1n
meas tran t_trip when v(hit)=half rise=1
meas tran z_trip find v(z) at=t_trip
meas tran zb_trip find v(xdut.zb) at=t_trip
let offset_mv = (z_trip - zb_trip)*1e3 - $step_v + $holder_v
echo "step_mv = $step_v"
echo "holder_offset_mv = $holder_v"
echo "offset_mv = $&offset_mv"
.endc
.end
