* mamut-rx pixel bench sources and loads
.param csens=33p thr=10
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
* VREF and VRET both from the one source, as on the channel bench
vref vref_src 0 0.6
rref vref_src vref 1
cref vref 0 100n
ibias vdd ibias 20u
csens y 0 {csens}
chit hit 0 20f

* threshold code, bit by bit, each pin through 1 kOhm as from the configuration logic
vthr4 thr4_src 0 {vddd*(floor(thr/16) - 2*floor(thr/32))}
vthr3 thr3_src 0 {vddd*(floor(thr/8) - 2*floor(thr/16))}
vthr2 thr2_src 0 {vddd*(floor(thr/4) - 2*floor(thr/8))}
vthr1 thr1_src 0 {vddd*(floor(thr/2) - 2*floor(thr/4))}
vthr0 thr0_src 0 {vddd*(thr - 2*floor(thr/2))}
rthr4 thr4_src thr4 1k
rthr3 thr3_src thr3 1k
rthr2 thr2_src thr2 1k
rthr1 thr1_src thr1 1k
rthr0 thr0_src thr0 1k
