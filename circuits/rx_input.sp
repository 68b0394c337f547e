* rx_input: regulated current input at Y
.subckt rx_input Y VREF M AO SG PT VDD VSS

* tail, 3.0 mA
* lvt keeps the tail in saturation at ss_cold, where the pair source sits near 1.25 V
* 3.0 mA, not 2.5, raises the pair gm and with it the AO pole at the same loop gain
xtail ts PT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=60 ad=87 as=89.9 pd=17.4 ps=37.7

* input pair, 1.5 mA a side
* gm near 10 mS a side holds en near 2 nV/rtHz at 125 C
* L=0.5 for gm/gds near 17, the lvt minimum of 0.35 gave a loop gain of only 5
* bodies on the common source so the source follows Y without body effect
xin_y ao Y ts ts sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=24 ad=87 as=94.2 pd=6.96 ps=57.5
xin_ref dn VREF ts ts sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=24 ad=87 as=94.2 pd=6.96 ps=57.5
* end dummies of the pair row, every terminal on ts
xdum_pair_w ts ts ts ts sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdum_pair_e ts ts ts ts sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* mirror load, degenerated
* 80 Ohm under each side cuts the load's noise to about that of the pair
* the light degeneration holds DN near 0.67 V at ff_hot, where the pair saturates only below 0.72 V
xload_ref dn dn dns VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=60.9 pd=11.6 ps=32.18
xload_y ao dn aos VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=60.9 pd=11.6 ps=32.18
* end dummies of the load row, every terminal on VSS
xdum_load_w VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
xdum_load_e VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
* two 160 Ohm units in parallel, since the heads alone are 75 Ohm
xdeg_ref_a dns VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.53
xdeg_ref_b dns VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.53
xdeg_y_a aos VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.53
xdeg_y_b aos VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.53

* gain near 10
* 4.5 kOhm from AO to DN trims the gain, which raises the AO pole and lowers the crossover together
* without it the phase margin at 10 pF fell to 41 degrees at ff_cold
* AO sits within 0.12 V of DN at every corner, so it carries under 30 uA
xgain ao dn VSS sky130_fd_pr__res_high_po_0p35 l=3.6

* shunt device from M to Y
* native, so SG sits near Y and AO can drive it directly
* W=120 keeps it near weak inversion at 70 uA, for the gm that sets the loop crossover
* L=0.6, not 0.5, raises its VGS by 0.17 to 0.23 V, which lifts AO clear of the load's triode edge at ff_hot
* no level shift is then needed between AO and SG
xshunt M SG ys VSS sky130_fd_pr__nfet_03v3_nvt w=120 l=0.6 nf=12 ad=17.4 as=20.3 pd=3.48 ps=24.1

* shunt source degeneration, 40 Ohm in four 160 Ohm units
* the shunt gm follows its current, and at 370 uA the crossover at 10 pF reached 420 MHz
* 40 Ohm takes a fifth off the gm at full scale and a twentieth at rest
xdeg_shunt_a ys Y VSS sky130_fd_pr__res_high_po_5p73 l=1.53
xdeg_shunt_b ys Y VSS sky130_fd_pr__res_high_po_5p73 l=1.53
xdeg_shunt_c ys Y VSS sky130_fd_pr__res_high_po_5p73 l=1.53
xdeg_shunt_d ys Y VSS sky130_fd_pr__res_high_po_5p73 l=1.53
.ends rx_input
