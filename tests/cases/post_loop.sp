Known loop for the loop and follower post scripts, probed as the loop bench probes AO and SG
* T = 100 Z/(1k + Z) / (1 + s 1k c2), with Z = 10k in parallel with c1
vprobe sg ao dc 0 ac 1
iprobe 0 sg dc 0 ac 0
rin sg 0 10k
e2 b 0 sg 0 1
r2 b y 1k
c2 y 0 1n
e1 a 0 y 0 -100
rout a ao 1k
c1 ao 0 2p

.control
set num_threads=1
ac dec 40 1e3 1e10
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e3 1e10
alter c2 = 3n
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1e3 1e10
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e3 1e10
let tv_idle = -ac1.v(ao)/ac1.v(sg)
let ti_idle = ac2.i(vprobe)/(1 - ac2.i(vprobe))
let tv_full = -ac3.v(ao)/ac3.v(sg)
let ti_full = ac4.i(vprobe)/(1 - ac4.i(vprobe))
let tv_rest = tv_idle
let ti_rest = ti_idle
write loop.raw tv_idle ti_idle tv_full ti_full
write follower.raw tv_rest ti_rest
.endc
.end
