mamut-rx pixel, delay and walk of HIT at code 6, 7 ns pulses, 33 pF, high range, and the jitter estimate
.include circuits/rx_core.sp
.include circuits/rx_disc.sp
.include circuits/rx_pixel.sp
.include benches/pixel_fixture.sp
vrange range_src 0 {vddd}
rrange range_src range 1k
ven en_src 0 {vddd}
ren en_src en 1k
xdut vdd 0 vddd 0 y z hit range en thr4 thr3 thr2 thr1 thr0 vref vref ibias rx_pixel
isens y 0 pulse(0 60u 100n 0.5n 0.5n 6.5n 1) ac 1
.csparam half = {vddd/2}
.csparam logic = {vddd}

.control
set num_threads=1
save z hit

* code 6, about the 30 mV threshold of the model's records
alter vthr3 dc = 0
alter vthr2 dc = $&logic
alter vthr1 dc = $&logic

* full scale, 7 ns
* results go to vectors made before the first run, which later runs can still read
let base = 0
let peak = 0
let plateau = 0
let time_full = 0
let slope_full = 0
let time_small = 0
let slope_small = 0
tran 0.02n 160n 0 0.05n
meas tran z_base avg v(z) from=80n to=99n
meas tran z_peak max v(z) from=100n to=130n
meas tran t_hit when v(hit)=half rise=1
let z_rate = deriv(v(z))
meas tran z_slope find z_rate when v(hit)=half rise=1
let base = z_base
let peak = z_peak
let time_full = t_hit
let slope_full = z_slope

* full scale, 40 ns, for the plateau that gives the transimpedance
alter @isens[pulse] = [ 0 60u 100n 0.5n 0.5n 39.5n 1 ]
tran 0.02n 160n 0 0.05n
meas tran z_plateau avg v(z) from=135n to=139n
let plateau = z_plateau

* small pulse, sized to peak at twice the code-6 threshold (12 uA of the channel's own transimpedance)
let height = 12u*(plateau - base)/(peak - base)
alter @isens[pulse] = [ 0 $&height 100n 0.5n 0.5n 6.5n 1 ]
tran 0.02n 160n 0 0.05n
meas tran t_hit when v(hit)=half rise=1
let z_rate = deriv(v(z))
meas tran z_slope find z_rate when v(hit)=half rise=1
let time_small = t_hit
let slope_small = z_slope

let walk_ns = (time_small - time_full)*1e9
let delay_full_ns = (time_full - 100n)*1e9
let delay_small_ns = (time_small - 100n)*1e9
echo "walk_ns = $&walk_ns"
echo "delay_full_ns = $&delay_full_ns"
echo "delay_small_ns = $&delay_small_ns"

* jitter estimate: rms noise at Z from .noise, 100 kHz up, over the slope of Z where HIT fires
* the holder takes out what lies below, and ngspice devices are silent in a transient
delete all
noise v(z) isens dec 20 1e5 1e10
let noise_z_mv = onoise_total*1e3
let jitter_small_ps = onoise_total/slope_small*1e12
let jitter_full_ps = onoise_total/slope_full*1e12
echo "noise_z_mv = $&noise_z_mv"
echo "jitter_small_ps = $&jitter_small_ps"
echo "jitter_full_ps = $&jitter_full_ps"
.endc
.end
