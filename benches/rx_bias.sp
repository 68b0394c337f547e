rx_bias line currents into replicas of their loads
vdd vdd 0 {vdd}
ibias vdd ibias 20u
xdut ibias pt ns nc pc pf nf vdd 0 rx_bias

* tail, 3.0 mA
xtail tail pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=60 ad=87 as=89.9 pd=17.4 ps=37.7
vtail tail 0 1.0

* Y sink with its 2.7 kOhm, 70 uA
xsink sink ns sinks 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.7
xsink_deg sinks 0 0 sky130_fd_pr__res_high_po_1p41 l=10.6
vsink sink 0 0.45

* mirror cascode follower sink, 35 uA
xcas cas pc cass 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
xcas_deg cass 0 0 sky130_fd_pr__res_high_po_1p41 l=21.2
vcas cas 0 1.2

* follower top source, 300 uA
xtop top pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=6.96 ps=34.5
vtop top 0 1.4

* follower sink, 50 uA
xfsink fsink nf 0 0 sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=1.45 as=2.9 pd=0.58 ps=12.3
vfsink fsink 0 0.4

* NC feeds gates only
cnc nc 0 1p

.control
set num_threads=1
* levels from a transient, since a failed operating point would pass silently as a transient one
tran 10n 20u 0 10n
meas tran i_tail avg i(vtail) from=18u to=20u
meas tran i_sink avg i(vsink) from=18u to=20u
meas tran i_cas avg i(vcas) from=18u to=20u
meas tran i_top avg i(vtop) from=18u to=20u
meas tran i_fsink avg i(vfsink) from=18u to=20u
meas tran v_nc avg v(nc) from=18u to=20u
let tail_ratio = i_tail/3.0e-3
let sink_ratio = -i_sink/70e-6
let cas_ratio = -i_cas/35e-6
let top_ratio = i_top/300e-6
let fsink_ratio = -i_fsink/50e-6
echo "current_ratio = $&tail_ratio"
echo "current_ratio = $&sink_ratio"
echo "current_ratio = $&cas_ratio"
echo "current_ratio = $&top_ratio"
echo "current_ratio = $&fsink_ratio"
echo "nc_level = $&v_nc"
.endc
.end
