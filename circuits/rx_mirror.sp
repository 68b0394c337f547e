* rx_mirror: cascoded PMOS mirror M to X, matched Y and X sinks
.subckt rx_mirror M X Y PC NS NC VDD VSS

* mirror, wide-swing cascode
* gm/ID near 9 at 70 uA keeps the two devices' noise within budget
* W=96 holds M 0.11 V above Y at 370 uA at ss_cold, W=80 left 0.09 V
* L=1 with the cascode holds r_x above 2 MOhm at tt, L=0.5 gave 0.3 MOhm
xmir_in min M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=13.92 as=17.4 pd=2.32 ps=26.9
xmir_out mout M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=13.92 as=17.4 pd=2.32 ps=26.9
* L=1.5 lifts r_x to 1.3 MOhm at ss_hot, L=1 gave 1.1 MOhm
* L=2 lifted r_x further but left a slow tail of 17 % in the pulse train
* W=320, not 480: the output cascode's drain is the largest load on X, and the drawn core
* at 480 left a train residual of 16 % at ss_hot
xcas_in M pcas min VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=1.5 nf=32 ad=46.4 as=49.3 pd=9.28 ps=25.3
xcas_out X pcas mout VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=1.5 nf=32 ad=46.4 as=49.3 pd=9.28 ps=25.3

* cascode gate, one native VGS below M
* a fixed cascode gate starved the mirror at 370 uA, where the cascode VSG grows by 0.17 V
* following M lets the mirror VSD grow with its VSG, so M keeps its headroom at full scale
* the follower VGS, near 0.2 V, splits the 0.4 V mirror VSG of ff_hot between mirror and cascode
* only the sink pulls pcas down, across both cascodes' gates; at 35 uA pcas lagged M through a
* full-scale low-range pulse and the mirror fell deep into triode (train residual 33 % at ff, 1.7 V, 125 C)
* 70 uA, a copy of the Y and X sinks, with the follower at twice the width keeps the same level shift
xcas_follow VDD M pcas VSS sky130_fd_pr__nfet_03v3_nvt w=24 l=0.7 nf=4 ad=3.48 as=5.22 pd=1.16 ps=15.1
xcas_sink pcas PC pcss VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.7
xcas_deg pcss VSS VSS sky130_fd_pr__res_high_po_1p41 l=10.6

* Y and X sinks, 70 uA each, one gate line
* 2.7 kOhm under each sink sets its noise near that of the resistor, 2.8 pA/rtHz at 125 C
* a bare L=2 sink at the same headroom gave 5 pA/rtHz
* the shared gate line's noise cancels at X
xsink_y sy NS sry VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.7
xsink_x sx NS srx VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.7
xdeg_y sry VSS VSS sky130_fd_pr__res_high_po_1p41 l=10.6
xdeg_x srx VSS VSS sky130_fd_pr__res_high_po_1p41 l=10.6
* sink cascodes at 60 um, which trims their drain load on X
xcsc_y Y NC sy VSS sky130_fd_pr__nfet_01v8 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=1.16 ps=31.7
xcsc_x X NC sx VSS sky130_fd_pr__nfet_01v8 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=1.16 ps=31.7
.ends rx_mirror
