mamut-rx conveyor port runs with the string's top end off X
* benches/model.py fills in the three paths and runs this in the corner's own folder
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/rx_channel.sp
.param csens=33p

vdd vdd 0 {vdd}

* whole channel, the transistors' reference, on the noise bench's fixture
vrefc vrefc_src 0 0.6
rrefc vrefc_src vrefc 1
crefc vrefc 0 100n
ibiasc vdd ibiasc 20u
vrangec rangec_src 0 {vdd}
rrangec rangec_src rangec 1k
xch vdd 0 yc zc rangec vrefc ibiasc rx_channel
csc yc 0 {csens}
czc zc 0 0.5p
isc yc 0 dc 0 ac 1

* conveyor alone on its own fixture, loops closed, X held at the channel's level
vrefp vrefp_src 0 0.6
rrefp vrefp_src vrefp 1
crefp vrefp 0 100n
ibiasp vdd ibiasp 20u
vrangep rangep_src 0 {vdd}
rrangep rangep_src rangep 1k
xp vdd 0 yp zp rangep vrefp vrefp ibiasp aop aop fap fap xp xsp bdp rx_core
csp yp 0 {csens}
czp zp 0 0.5p
iyp yp 0 dc 0 ac 1
vxp xp 0 dc 0.6 ac 0
hxp ixp 0 vxp 1

* the string's top end sits at VREF, so it carries no current and its own runs drive it alone
vxs xsp vrefp dc 0 ac 0

.control
set num_threads=1
set filetype=binary
op
let x_level = v(xch.x)
alter vxp dc = $&x_level
echo "x_level_v = $&x_level"

* current gain to X with each sensor, and the channel's own transimpedance with the spec's one
ac dec 20 1e5 1e10
write beta_33p.raw i(vxp) v(zc)
alter csp c = 10p
ac dec 20 1e5 1e10
write beta_10p.raw i(vxp)
alter csp c = 22p
ac dec 20 1e5 1e10
write beta_22p.raw i(vxp)
alter csp c = 47p
ac dec 20 1e5 1e10
write beta_47p.raw i(vxp)
alter csp c = 68p
ac dec 20 1e5 1e10
write beta_68p.raw i(vxp)
alter csp c = 100p
ac dec 20 1e5 1e10
write beta_100p.raw i(vxp)

* Y open: r_y and the current gain with no sensor
alter csp c = 1e-18
ac dec 20 1e5 1e10
write y_open.raw i(vxp) v(yp)

* X driven: r_x, Cx and alpha
alter @iyp[acmag] = 0
alter @vxp[acmag] = 1
ac dec 20 1e5 1e10
write x_driven.raw i(vxp) v(zp)

* the string alone, high range
alter @vxp[acmag] = 0
alter @vxs[acmag] = 1
ac dec 20 1e5 1e10
write string_high.raw i(vxs)
alter @vxs[acmag] = 0

* port noise with Y open: current into the held X, voltage at Y, and Z with X held
noise v(ixp) iyp dec 10 1e4 1e10
setplot previous
write noise_in_x.raw onoise_spectrum
noise v(yp) iyp dec 10 1e4 1e10
setplot previous
write noise_en_y.raw onoise_spectrum
noise v(zp) vxp dec 10 1e4 1e10
setplot previous
write noise_en_z.raw onoise_spectrum

* the channel's input-referred spectrum for the plots
noise v(zc) isc dec 10 1e4 1e10
setplot previous
write noise_channel.raw inoise_spectrum

* low range last, since RANGE is not set back
alter vrangec dc = 0
alter vrangep dc = 0
alter @vxs[acmag] = 1
ac dec 20 1e5 1e10
write low.raw v(zc) i(vxs)
.endc
.end
