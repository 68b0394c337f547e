* rx_disc bench sources: Z from the follower's 20 Ohm, BD from a copy of the channel's bias line
.param thr=10 zdark=1.0
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vz z_src 0 pwl 0 {zdark} 1 {zdark}
rz z_src z 20
chit hit 0 20f

* BD as rx_bias makes it, from its own supply so the discriminator's current reads clean
vbias bias_vdd 0 {vdd}
ibias bias_vdd bias_ref 20u
xref bias_ref bias_ref bias_s 0 sky130_fd_pr__nfet_01v8 w=11.4 l=1 ad=3.31 as=3.31 pd=23.4 ps=23.4
xrref bias_s 0 0 sky130_fd_pr__res_high_po_0p35 l=8.6
xrbd bias_ref bd 0 sky130_fd_pr__res_high_po_0p35 l=110
xcbd 0 bd 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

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
ven en_src 0 {vddd}
ren en_src en 1k
vrange range_src 0 {vddd}
rrange range_src range 1k
xdut z hit thr4 thr3 thr2 thr1 thr0 en range rcore bd vdd 0 vddd 0 rx_disc
crcore rcore 0 50f
