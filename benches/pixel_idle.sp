mamut-rx pixel idle levels and power
.include circuits/rx_core.sp
.include circuits/rx_disc.sp
.include circuits/rx_pixel.sp
.include benches/pixel_fixture.sp
vrange range_src 0 {vddd}
rrange range_src range 1k
ven en_src 0 {vddd}
ren en_src en 1k
xdut vdd 0 vddd 0 y z hit range en thr4 thr3 thr2 thr1 thr0 vref vref ibias rx_pixel
isens y 0 dc 0
.csparam supply = {vdd}
.csparam logic = {vddd}

.control
set num_threads=1
* levels from a transient, since a failed operating point would pass silently as a transient one
tran 2n 20u 0 20n
meas tran idd avg i(vdd) from=18u to=20u
meas tran iddd avg i(vddd) from=18u to=20u
meas tran hit_top max v(hit) from=2u to=20u
let pixel_power_mw = -(idd*supply + iddd*logic)*1e3
let iddd_ua = -iddd*1e6
let hit_max_mv = hit_top*1e3
echo "pixel_power_mw = $&pixel_power_mw"
echo "iddd_ua = $&iddd_ua"
echo "hit_max_mv = $&hit_max_mv"
.endc
.end
